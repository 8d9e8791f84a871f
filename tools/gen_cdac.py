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
* the held capacitors are kicked by a move. The vcm switch is a pfet alone
* because an nfet passing 0.9 V at ss_cold and 1.62 V is nearly off.
.subckt hilweigh_cdac_switch bottom high_n low middle_n vrefp vcm vrefn vdda vssa units=1
.param wh = {max(0.42, 0.06*units)}
.param wl = {max(0.42, 0.02*units)}
.param wm = {max(0.42, 0.25*units)}
Xhigh   bottom high_n   vrefp vdda sky130_fd_pr__pfet_01v8     w={wh} l=0.15 ad={0.29*wh} as={0.29*wh} pd={2*wh+0.58} ps={2*wh+0.58} $ 90 kohm a unit at 1.5 V, RC 1.0 ns at ss_cold
Xlow    bottom low      vrefn vssa sky130_fd_pr__nfet_01v8     w={wl} l=0.15 ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58} $ 70 kohm a unit at 0.3 V, RC 0.8 ns at ss_cold
Xmiddle bottom middle_n vcm   vdda sky130_fd_pr__pfet_01v8_lvt w={wm} l=0.35 ad={0.29*wm} as={0.29*wm} pd={2*wm+0.58} ps={2*wm+0.58} $ 100 kohm a unit at 0.9 V, RC 1.1 ns at ss_cold
.ends hilweigh_cdac_switch

* -----------------------------------------------------------------------------
* Break-before-make driver of one decision
* -----------------------------------------------------------------------------

* Each gate that turns a switch on waits until the other two states have
* turned their switches off, reading the last node of each state. up_off,
* middle and middle_off are copies kept for that purpose alone. dp = dn = 1
* decodes to vcm.
.subckt hilweigh_cdac_driver dp dn up up_n down down_n middle_n vdda vssa units=1
.param wcn = {max(0.64, 0.02*units)}
.param wcp = {max(1.26, 0.04*units)}
.param wxn = {max(0.42, 0.02*units)}
.param wxp = {max(0.84, 0.04*units)}
.param wmn = {max(0.42, 0.06*units)}
.param wmp = {max(0.84, 0.12*units)}
.param wun = {max(0.42, 0.05*units)}
.param wup = {max(0.42, 0.04*units)}
.param wdn = {max(0.42, 0.02*units)}
.param wdp = {max(0.84, 0.08*units)}
.param win = {max(0.42, 0.02*units)}
.param wip = {max(0.84, 0.04*units)}
.param wbn = {max(0.42, 0.03*units)}
.param wbp = {max(0.84, 0.06*units)}

* input
Xdnp    dn_n      dn        vdda  vdda sky130_fd_pr__pfet_01v8 w={wcp} l=0.15 ad={0.29*wcp} as={0.29*wcp} pd={2*wcp+0.58} ps={2*wcp+0.58} $ two gate pairs, one pass gate and the vcm request, 20 fF at 44 units
Xdnn    dn_n      dn        vssa  vssa sky130_fd_pr__nfet_01v8 w={wcn} l=0.15 ad={0.29*wcn} as={0.29*wcn} pd={2*wcn+0.58} ps={2*wcn+0.58} $ two gate pairs, one pass gate and the vcm request, 20 fF at 44 units

* vcm request, dp xnor dn
* A pass gate gives dp while dn is high. The inverter of dp is powered from
* dn_n and dn, so it drives only while dn is low and floats otherwise.
Xxtn    middle_req dn       dp    vssa sky130_fd_pr__nfet_01v8 w={wxn} l=0.15 ad={0.29*wxn} as={0.29*wxn} pd={2*wxn+0.58} ps={2*wxn+0.58} $ one NAND input pair
Xxtp    middle_req dn_n     dp    vdda sky130_fd_pr__pfet_01v8 w={wxp} l=0.15 ad={0.29*wxp} as={0.29*wxp} pd={2*wxp+0.58} ps={2*wxp+0.58} $ one NAND input pair
Xxip    middle_req dp       dn_n  vdda sky130_fd_pr__pfet_01v8 w={wxp} l=0.15 ad={0.29*wxp} as={0.29*wxp} pd={2*wxp+0.58} ps={2*wxp+0.58} $ one NAND input pair
Xxin    middle_req dp       dn    vssa sky130_fd_pr__nfet_01v8 w={wxn} l=0.15 ad={0.29*wxn} as={0.29*wxn} pd={2*wxn+0.58} ps={2*wxn+0.58} $ one NAND input pair

* vcm state
Xmp1    middle_n  middle_req vdda vdda sky130_fd_pr__pfet_01v8 w={wmp} l=0.15 ad={0.29*wmp} as={0.29*wmp} pd={2*wmp+0.58} ps={2*wmp+0.58} $ vcm gates of both sides, 80 fF at 44 units
Xmp2    middle_n  up_off    vdda  vdda sky130_fd_pr__pfet_01v8 w={wmp} l=0.15 ad={0.29*wmp} as={0.29*wmp} pd={2*wmp+0.58} ps={2*wmp+0.58} $ vcm gates of both sides, 80 fF at 44 units
Xmp3    middle_n  down_n    vdda  vdda sky130_fd_pr__pfet_01v8 w={wmp} l=0.15 ad={0.29*wmp} as={0.29*wmp} pd={2*wmp+0.58} ps={2*wmp+0.58} $ vcm gates of both sides, 80 fF at 44 units
Xmn1    middle_n  up_off    mg1   vssa sky130_fd_pr__nfet_01v8 w={wmn} l=0.15 ad={0.29*wmn} as={0.29*wmn} pd={2*wmn+0.58} ps={2*wmn+0.58} $ stack of three on the vcm gates
Xmn2    mg1       down_n    mg2   vssa sky130_fd_pr__nfet_01v8 w={wmn} l=0.15 ad={0.29*wmn} as={0.29*wmn} pd={2*wmn+0.58} ps={2*wmn+0.58} $ stack of three on the vcm gates
Xmn3    mg2       middle_req vssa vssa sky130_fd_pr__nfet_01v8 w={wmn} l=0.15 ad={0.29*wmn} as={0.29*wmn} pd={2*wmn+0.58} ps={2*wmn+0.58} $ stack of three on the vcm gates
Xmip    middle    middle_n  vdda  vdda sky130_fd_pr__pfet_01v8 w={wip} l=0.15 ad={0.29*wip} as={0.29*wip} pd={2*wip+0.58} ps={2*wip+0.58} $ one NOR input pair and one inverter, 11 fF at 44 units
Xmin    middle    middle_n  vssa  vssa sky130_fd_pr__nfet_01v8 w={win} l=0.15 ad={0.29*win} as={0.29*win} pd={2*win+0.58} ps={2*win+0.58} $ one NOR input pair and one inverter, 11 fF at 44 units

* The high-side gate waits two more stages for the vcm gates, which rise
* slowly under their load, so that they are within 0.35 V of vdda first.
Xmop    middle_off middle   vdda  vdda sky130_fd_pr__pfet_01v8 w={wip} l=0.15 ad={0.29*wip} as={0.29*wip} pd={2*wip+0.58} ps={2*wip+0.58} $ one NAND input pair, 8 fF at 44 units
Xmon    middle_off middle   vssa  vssa sky130_fd_pr__nfet_01v8 w={win} l=0.15 ad={0.29*win} as={0.29*win} pd={2*win+0.58} ps={2*win+0.58} $ one NAND input pair, 8 fF at 44 units

* up state
Xup1    up_n      dp        vdda  vdda sky130_fd_pr__pfet_01v8 w={wup} l=0.15 ad={0.29*wup} as={0.29*wup} pd={2*wup+0.58} ps={2*wup+0.58} $ high-side gate and one inverter
Xup2    up_n      dn_n      vdda  vdda sky130_fd_pr__pfet_01v8 w={wup} l=0.15 ad={0.29*wup} as={0.29*wup} pd={2*wup+0.58} ps={2*wup+0.58} $ high-side gate and one inverter
Xup3    up_n      middle_off vdda vdda sky130_fd_pr__pfet_01v8 w={wup} l=0.15 ad={0.29*wup} as={0.29*wup} pd={2*wup+0.58} ps={2*wup+0.58} $ high-side gate and one inverter
Xup4    up_n      down_n    vdda  vdda sky130_fd_pr__pfet_01v8 w={wup} l=0.15 ad={0.29*wup} as={0.29*wup} pd={2*wup+0.58} ps={2*wup+0.58} $ high-side gate and one inverter
Xun1    up_n      down_n    ug1   vssa sky130_fd_pr__nfet_01v8 w={wun} l=0.15 ad={0.29*wun} as={0.29*wun} pd={2*wun+0.58} ps={2*wun+0.58} $ stack of four
Xun2    ug1       dn_n      ug2   vssa sky130_fd_pr__nfet_01v8 w={wun} l=0.15 ad={0.29*wun} as={0.29*wun} pd={2*wun+0.58} ps={2*wun+0.58} $ stack of four
Xun3    ug2       dp        ug3   vssa sky130_fd_pr__nfet_01v8 w={wun} l=0.15 ad={0.29*wun} as={0.29*wun} pd={2*wun+0.58} ps={2*wun+0.58} $ stack of four
Xun4    ug3       middle_off vssa vssa sky130_fd_pr__nfet_01v8 w={wun} l=0.15 ad={0.29*wun} as={0.29*wun} pd={2*wun+0.58} ps={2*wun+0.58} $ stack of four
Xuip    up        up_n      vdda  vdda sky130_fd_pr__pfet_01v8 w={wip} l=0.15 ad={0.29*wip} as={0.29*wip} pd={2*wip+0.58} ps={2*wip+0.58} $ low-side gate, one inverter and one NOR input
Xuin    up        up_n      vssa  vssa sky130_fd_pr__nfet_01v8 w={win} l=0.15 ad={0.29*win} as={0.29*win} pd={2*win+0.58} ps={2*win+0.58} $ low-side gate, one inverter and one NOR input
Xuop    up_off    up        vdda  vdda sky130_fd_pr__pfet_01v8 w={wip} l=0.15 ad={0.29*wip} as={0.29*wip} pd={2*wip+0.58} ps={2*wip+0.58} $ one input pair of the vcm gate
Xuon    up_off    up        vssa  vssa sky130_fd_pr__nfet_01v8 w={win} l=0.15 ad={0.29*win} as={0.29*win} pd={2*win+0.58} ps={2*win+0.58} $ one input pair of the vcm gate

* down state
Xdp1    dg1       dp        vdda  vdda sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={0.29*wdp} as={0.29*wdp} pd={2*wdp+0.58} ps={2*wdp+0.58} $ stack of four
Xdp2    dg2       dn_n      dg1   vdda sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={0.29*wdp} as={0.29*wdp} pd={2*wdp+0.58} ps={2*wdp+0.58} $ stack of four
Xdp3    dg3       up        dg2   vdda sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={0.29*wdp} as={0.29*wdp} pd={2*wdp+0.58} ps={2*wdp+0.58} $ stack of four
Xdp4    down      middle    dg3   vdda sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={0.29*wdp} as={0.29*wdp} pd={2*wdp+0.58} ps={2*wdp+0.58} $ stack of four
Xdn1    down      dp        vssa  vssa sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={0.29*wdn} as={0.29*wdn} pd={2*wdn+0.58} ps={2*wdn+0.58} $ low-side gate and one inverter
Xdn2    down      dn_n      vssa  vssa sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={0.29*wdn} as={0.29*wdn} pd={2*wdn+0.58} ps={2*wdn+0.58} $ low-side gate and one inverter
Xdn3    down      up        vssa  vssa sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={0.29*wdn} as={0.29*wdn} pd={2*wdn+0.58} ps={2*wdn+0.58} $ low-side gate and one inverter
Xdn4    down      middle    vssa  vssa sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={0.29*wdn} as={0.29*wdn} pd={2*wdn+0.58} ps={2*wdn+0.58} $ low-side gate and one inverter
Xdip    down_n    down      vdda  vdda sky130_fd_pr__pfet_01v8 w={wbp} l=0.15 ad={0.29*wbp} as={0.29*wbp} pd={2*wbp+0.58} ps={2*wbp+0.58} $ high-side gate and two NAND inputs
Xdin    down_n    down      vssa  vssa sky130_fd_pr__nfet_01v8 w={wbn} l=0.15 ad={0.29*wbn} as={0.29*wbn} pd={2*wbn+0.58} ps={2*wbn+0.58} $ high-side gate and two NAND inputs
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
                          f"down{bit}", f"down_n{bit}", f"middle_n{bit}", "vdda", "vssa",
                          "hilweigh_cdac_driver", f"units={group_units(bit)}"]))
    lines += ["", "* switches"]
    for bit in BITS:
        for side, high_n, low in (("p", "up_n", "down"), ("n", "down_n", "up")):
            lines.append(row([f"Xswitch_{side}{bit}", f"bottom_{side}{bit}", f"{high_n}{bit}",
                              f"{low}{bit}", f"middle_n{bit}", "vrefp", "vcm",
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
