#!/usr/bin/env python3
# =============================================================================
# sequencer_bench.py -- self-checking cocotb bench of the sequencer
# =============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cocotb_tools.runner import get_results, get_runner

from hilweigh import model, ngspice, sequencer

SOURCES = [ROOT / "rtl" / "hilweigh_sequencer.sv", ROOT / "rtl" / "hilweigh_model.sv", ROOT / "benches" / "sequencer_words.sv",
           ROOT / "benches" / "sequencer_top.sv"]
TOP     = "sequencer_top"
CASES   = ("sine", "ramp", "saturation", "negative_offset", "unresolved")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise ngspice.SimulationError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        (folder / f"{name}.json").unlink(missing_ok=True)
    parameters = folder / "model_parameters.txt"
    model.design().write(parameters)

    # Build and run in Icarus
    runner = get_runner("icarus")
    results = folder / "results.xml"
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder / "build", always=True,
                     log_file=folder / "build.log")
        runner.test(test_module="sequencer_checks", hdl_toplevel=TOP, test_dir=folder, seed=1,
                    plusargs=[f"+model_parameters={parameters}"], results_xml=str(results), log_file=folder / "cocotb.log")
        tests, failed = get_results(results)
    except (RuntimeError, SystemExit) as error:
        raise ngspice.SimulationError(f"the cocotb run did not finish ({error}); see {folder}") from None
    if failed or tests != len(CASES):
        raise ngspice.SimulationError(f"{failed} of {tests} cocotb cases stopped, {len(CASES)} expected; see {folder / 'cocotb.log'}")

    # Tallies
    tallies = {name: sequencer.read_tally(folder / f"{name}.json") for name in CASES}
    for name, tally in tallies.items():
        counts = ", ".join(f"{check} {count}" for check, count in tally.failures.items())
        print(f"* {name}: {tally.conversions} conversions, failures {counts}")
    print(f"conversions = {sum(tally.conversions for tally in tallies.values())}")
    print(f"failures = {sum(tally.total() for tally in tallies.values())}")


if __name__ == "__main__":
    ngspice.bench(main)
