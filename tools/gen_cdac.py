# =============================================================================
# gen_cdac.py -- writes the split capacitor DAC netlist
# =============================================================================
"""Write circuits/hilweigh_cdac.sp from the capacitor plan and the slices below.

Run from the project root: python3 tools/gen_cdac.py
"""

import pathlib

OUTPUT = pathlib.Path("circuits/hilweigh_cdac.sp")

# -----------------------------------------------------------------------------
# Capacitor plan
# -----------------------------------------------------------------------------

MSB_UNITS = {11: 44, 10: 24, 9: 13, 8: 7, 7: 4, 6: 2}
LSB_UNITS = {5: 14, 4: 8, 3: 4, 2: 2, 1: 1}
BRIDGE_UNITS = 4
TERMINATION_UNITS = 2
UNIT = "sky130_fd_pr__cap_mim_m3_1 w=2 l=2"

# Wire estimates in fF
TOP_WIRE_FF = 25.0
LSB_WIRE_FF = 6.0
BOTTOM_WIRE_FF_PER_UNIT = 0.5
BOTTOM_WIRE_FF_FIXED = 2.0

# -----------------------------------------------------------------------------
# Hand-written slices
# -----------------------------------------------------------------------------

SLICES = """\
* -----------------------------------------------------------------------------
* Bottom-plate switch of one capacitor group
* -----------------------------------------------------------------------------

* Widths scale with the units of the group so that every switch gives about
* the same RC per unit, which keeps the top plate free of a slow residue when
* the held capacitors are kicked by a move.
.subckt hilweigh_cdac_switch bottom high_n low middle middle_n vrefp vcm vrefn vdda vssa units=1
.param wh = {max(0.42, 0.06*units)}
.param wl = {max(0.42, 0.02*units)}
.param wp = {max(0.42, 0.25*units)}
.param wn = {max(0.42, 0.12*units)}
Xhigh   bottom high_n   vrefp vdda sky130_fd_pr__pfet_01v8     w={wh} l=0.15 ad={0.29*wh} as={0.29*wh} pd={2*wh+0.58} ps={2*wh+0.58} $ 90 kohm a unit at 1.5 V, RC 1.0 ns at ss_cold
Xlow    bottom low      vrefn vssa sky130_fd_pr__nfet_01v8     w={wl} l=0.15 ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58} $ 70 kohm a unit at 0.3 V, RC 0.8 ns at ss_cold
Xmidp   bottom middle_n vcm   vdda sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 90 kohm a unit with Xmidn, RC 1.0 ns at ss_cold
Xmidn   bottom middle   vcm   vssa sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ helps the pfet on a downward kick
.ends hilweigh_cdac_switch

* -----------------------------------------------------------------------------
* Break-before-make driver of one decision
* -----------------------------------------------------------------------------

* A switch turns on only after the last inverter of every other switch of the
* same group has turned off. dp = dn = 1 decodes to the vcm state.
.subckt hilweigh_cdac_driver dp dn up up_n down down_n middle middle_n vdda vssa units=1
.param wmn = {max(0.42, 0.02*units)}
.param wmp = {max(0.84, 0.04*units)}
.param wbn = {max(0.42, 0.05*units)}
.param wbp = {max(0.84, 0.10*units)}

* input decode
Xdpip   dp_n      dp        vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one gate load
Xdpin   dp_n      dp        vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xdnip   dn_n      dn        vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one gate load
Xdnin   dn_n      dn        vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xurp1   ur1       dp_n      vdda  vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series against one nfet
Xurp2   up_req    dn        ur1   vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series against one nfet
Xurn1   up_req    dp_n      vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xurn2   up_req    dn        vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xdrp1   dr1       dn_n      vdda  vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series against one nfet
Xdrp2   down_req  dp        dr1   vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series against one nfet
Xdrn1   down_req  dn_n      vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xdrn2   down_req  dp        vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xidp1   id1       up_req    vdda  vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series against one nfet
Xidp2   idle      down_req  id1   vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series against one nfet
Xidn1   idle      up_req    vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xidn2   idle      down_req  vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* vcm state
Xmgp1   mid_req_n idle      vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one gate load
Xmgp2   mid_req_n up_n      vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one gate load
Xmgp3   mid_req_n down_n    vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one gate load
Xmgn1   mid_req_n idle      mg1   vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of three
Xmgn2   mg1       up_n      mg2   vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of three
Xmgn3   mg2       down_n    vssa  vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of three
Xmbp    middle    mid_req_n vdda  vdda sky130_fd_pr__pfet_01v8 w={wmp} l=0.15 ad={0.29*wmp} as={0.29*wmp} pd={2*wmp+0.58} ps={2*wmp+0.58} $ nfet gates of both sides and Xmnp, Xmnn
Xmbn    middle    mid_req_n vssa  vssa sky130_fd_pr__nfet_01v8 w={wmn} l=0.15 ad={0.29*wmn} as={0.29*wmn} pd={2*wmn+0.58} ps={2*wmn+0.58} $ nfet gates of both sides and Xmnp, Xmnn
Xmnp    middle_n  middle    vdda  vdda sky130_fd_pr__pfet_01v8 w={wbp} l=0.15 ad={0.29*wbp} as={0.29*wbp} pd={2*wbp+0.58} ps={2*wbp+0.58} $ pfet gates of both sides, 70 fF at 44 units
Xmnn    middle_n  middle    vssa  vssa sky130_fd_pr__nfet_01v8 w={wbn} l=0.15 ad={0.29*wbn} as={0.29*wbn} pd={2*wbn+0.58} ps={2*wbn+0.58} $ pfet gates of both sides, 70 fF at 44 units

* up state
Xugp1   up_req_n  up_req    vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one gate load
Xugp2   up_req_n  middle_n  vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one gate load
Xugp3   up_req_n  down_n    vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one gate load
Xugn1   up_req_n  up_req    ug1   vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of three
Xugn2   ug1       middle_n  ug2   vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of three
Xugn3   ug2       down_n    vssa  vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of three
Xubp    up        up_req_n  vdda  vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ small switch gate and one inverter
Xubn    up        up_req_n  vssa  vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small switch gate and one inverter
Xunp    up_n      up        vdda  vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ small switch gate and two gates
Xunn    up_n      up        vssa  vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small switch gate and two gates

* down state
Xdgp1   down_req_n down_req vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one gate load
Xdgp2   down_req_n middle_n vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one gate load
Xdgp3   down_req_n up_n     vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one gate load
Xdgn1   down_req_n down_req dg1   vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of three
Xdgn2   dg1       middle_n  dg2   vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of three
Xdgn3   dg2       up_n      vssa  vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of three
Xdbp    down      down_req_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ small switch gate and one inverter
Xdbn    down      down_req_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small switch gate and one inverter
Xdnp    down_n    down      vdda  vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ small switch gate and two gates
Xdnn    down_n    down      vssa  vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small switch gate and two gates
.ends hilweigh_cdac_driver

* -----------------------------------------------------------------------------
* Reset of the LSB-array nodes
* -----------------------------------------------------------------------------

.subckt hilweigh_cdac_reset lsb_p lsb_n rst vcm vdda vssa
Xrip    rst_n     rst       vdda  vdda sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two pfet gates
Xrin    rst_n     rst       vssa  vssa sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two pfet gates
Xrpp    lsb_p     rst_n     vcm   vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ RC 5.1 ns on the LSB node, 14 tau in track
Xrpn    lsb_p     rst       vcm   vssa sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet, small injection
Xrnp    lsb_n     rst_n     vcm   vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ RC 5.1 ns on the LSB node, 14 tau in track
Xrnn    lsb_n     rst       vcm   vssa sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet, small injection
.ends hilweigh_cdac_reset
"""

# -----------------------------------------------------------------------------
# Netlist of the array
# -----------------------------------------------------------------------------

BITS = range(11, 0, -1)
PORTS = (["topp", "topn"] + [f"dp{j}" for j in BITS] + [f"dn{j}" for j in BITS]
         + ["rst", "vrefp", "vcm", "vrefn", "vdda", "vssa"])


def group_units(bit):
    return MSB_UNITS.get(bit) or LSB_UNITS[bit]


def row(fields, width=12):
    return " ".join(field.ljust(width) for field in fields[:-1]) + " " + fields[-1]


def capacitor_lines(prefix, count, top, bottom):
    return [row([f"X{prefix}_{index:02d}", top, bottom, UNIT]) for index in range(1, count + 1)]


def side_lines(side):
    top = f"top{side}"
    lsb = f"lsb_{side}"
    lines = [f"* {side.upper()} side MSB array"]
    for bit in MSB_UNITS:
        lines += capacitor_lines(f"c{side}{bit}", MSB_UNITS[bit], top, f"bottom_{side}{bit}")
    lines += ["", f"* {side.upper()} side bridge, bottom plate on the LSB-array node"]
    lines += capacitor_lines(f"b{side}", BRIDGE_UNITS, top, lsb)
    lines += ["", f"* {side.upper()} side LSB array"]
    for bit in LSB_UNITS:
        lines += capacitor_lines(f"c{side}{bit}", LSB_UNITS[bit], lsb, f"bottom_{side}{bit}")
    lines += ["", f"* {side.upper()} side termination"]
    lines += capacitor_lines(f"t{side}", TERMINATION_UNITS, lsb, "vcm")
    return lines


def netlist():
    rule = "* " + "=" * 77
    lines = [rule, "* hilweigh_cdac.sp -- split capacitor DAC with switches and drivers", rule,
             "* Generated by tools/gen_cdac.py. Do not edit by hand.", "", SLICES]

    lines += [rule, "* DAC", rule, ""]
    header = ".subckt hilweigh_cdac " + " ".join(PORTS)
    lines += [header, ""]

    lines += ["* drivers"]
    for bit in BITS:
        lines.append(row([f"Xdrive{bit}", f"dp{bit}", f"dn{bit}", f"up{bit}", f"up_n{bit}",
                          f"down{bit}", f"down_n{bit}", f"middle{bit}", f"middle_n{bit}",
                          "vdda", "vssa", "hilweigh_cdac_driver", f"units={group_units(bit)}"]))
    lines += ["", "* switches"]
    for bit in BITS:
        for side, high_n, low in (("p", "up_n", "down"), ("n", "down_n", "up")):
            lines.append(row([f"Xswitch_{side}{bit}", f"bottom_{side}{bit}", f"{high_n}{bit}",
                              f"{low}{bit}", f"middle{bit}", f"middle_n{bit}", "vrefp", "vcm",
                              "vrefn", "vdda", "vssa", "hilweigh_cdac_switch",
                              f"units={group_units(bit)}"]))
    lines += ["", "* LSB-array reset",
              row(["Xreset", "lsb_p", "lsb_n", "rst", "vcm", "vdda", "vssa", "hilweigh_cdac_reset"]),
              ""]

    for side in ("p", "n"):
        lines += side_lines(side) + [""]

    lines += ["* wire estimates, until extraction replaces them"]
    for side in ("p", "n"):
        lines.append(row([f"Cwire_top{side}", f"top{side}", "vssa", f"{TOP_WIRE_FF:g}f"], 16))
        lines.append(row([f"Cwire_lsb_{side}", f"lsb_{side}", "vssa", f"{LSB_WIRE_FF:g}f"], 16))
    for side in ("p", "n"):
        for bit in BITS:
            load = BOTTOM_WIRE_FF_FIXED + BOTTOM_WIRE_FF_PER_UNIT * group_units(bit)
            lines.append(row([f"Cwire_bottom_{side}{bit}", f"bottom_{side}{bit}", "vssa",
                              f"{load:g}f"], 16))
    lines += [".ends hilweigh_cdac", ""]
    return "\n".join(lines)


def main():
    OUTPUT.write_text(netlist())
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
