# =============================================================================
# cdac_coupling.py -- LSB bottom-plate coupling to the top plates
# =============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from hilweigh.coupling import couplings, read_subcircuit, require_wiring, worst  # noqa: E402

CELL       = "hilweigh_cdac"
VICTIMS    = [f"bottom_{side}{bit}" for side in "pn" for bit in (5, 4, 3, 2, 1)]
AGGRESSORS = ["topp", "topn"]


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        sys.exit("cdac_coupling: SIGNOFF_NETLIST is not set")
    try:
        nets, capacitors = read_subcircuit(path, CELL)
        require_wiring(capacitors, AGGRESSORS)
        pairs = couplings(nets, capacitors, VICTIMS, AGGRESSORS)
        victim, aggressor, value = worst(pairs)
    except ValueError as error:
        sys.exit(f"cdac_coupling: {error}")

    for net, top, coupling in pairs:
        print(f"# {net} to {top}: {coupling * 1e15:.4f} fF")
    print(f"# worst pair: {victim} to {aggressor}")
    print(f"worst_ff = {value * 1e15:.4f}")


if __name__ == "__main__":
    main()
