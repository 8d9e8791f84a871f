#!/usr/bin/env python3
# =============================================================================
# sequencer_reset.py -- Icarus reset test of the sequencer
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hilweigh import logic, model, ngspice

TESTBENCH   = ngspice.ROOT / "benches" / "sequencer_reset_tb.sv"
RESET_CASES = 28                                 # each of 14 cycles, in both clock phases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    folder = parser.parse_args().folder
    if folder is None:
        raise ngspice.SimulationError("no run folder: give --folder or run under signoff")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Model parameters and trim words
    parameters = model.design()
    parameters.write(folder / "model_parameters.txt")
    trimmed = logic.design_trim()
    logic.write_words(folder / "trim_words.txt", trimmed.words())

    # Compile and run
    vvp = folder / "sequencer_reset.vvp"
    logic.compile([logic.SEQUENCER, logic.WORDS, logic.MODEL, TESTBENCH], vvp)
    text = logic.run(vvp, folder, ["+model_parameters=model_parameters.txt", "+trim_words=trim_words.txt",
                                   "+record=conversions.txt"])
    counts = logic.figures(text, ["unknown_outputs", "reset_cases", "edges_checked"])
    if counts["reset_cases"] != RESET_CASES or counts["edges_checked"] == 0:
        raise ngspice.SimulationError(f"{counts['reset_cases']} reset cases and {counts['edges_checked']} edges checked, "
                                      f"{RESET_CASES} cases expected")

    # Conversions after each release
    rows = logic.read_conversions(folder / "conversions.txt")
    if len(rows) != counts["reset_cases"] + 1:
        raise ngspice.SimulationError(f"{len(rows)} conversions recorded for {counts['reset_cases']} reset cases and the first")
    wrong = logic.wrong_conversions(rows, parameters.steps, trimmed)

    print(f"unknown_outputs = {counts['unknown_outputs']}")
    print(f"reset_cases = {counts['reset_cases']}")
    print(f"edges_checked = {counts['edges_checked']}")
    print(f"wrong_conversions_after_reset = {wrong}")


if __name__ == "__main__":
    ngspice.bench(main)
