#!/usr/bin/env python3
# =============================================================================
# comparator_offset_drift.py -- comparator offset drift from the trim condition
# =============================================================================

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hilweigh import ngspice, offset

TRIM_VDD  = 1.8
TRIM_TEMP = 27
PERIOD    = 35.714e-9                            # s, the 28 MHz decision clock
SPAN      = 64e-3                                # V, the coarse pass searches +-SPAN
HALVINGS  = 7                                    # coarse decisions, leaving a 1 mV bracket
LEVELS    = 21                                   # fine decisions
FINE      = 0.1e-3                               # V a fine decision, spans +-1 mV about the bracket
SAMPLES   = 20                                   # linearized points a period
STAIRCASE = offset.Staircase(PERIOD, LEVELS)

DECK = """
.param period = {period}
.param half   = {{period/2}}
.param edge   = 200p

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------

Vdda   vdda   0  {{vdd}}
Vddd   vddd   0  {{vddd}}
Vssd   vssd   0  0
Vcm    vcm_s  0  0.9
Rcm    vcm_s  vcm  10

* -----------------------------------------------------------------------------
* Clock gate
* -----------------------------------------------------------------------------

Vclk   clk_s  0  pulse(0 {{vddd}} {{half}} {{edge}} {{edge}} {{half-edge}} {{period}})
Rclk   clk_s  clk_m  50
Ven    en_s   0  {{vddd}}
Ren    en_s   en_i   50
Xben   en_i   vssd vssd vddd vddd en  sky130_fd_sc_hd__buf_2
Xgate  clk_m  en   vssd vssd vddd vddd clk  sky130_fd_sc_hd__and2_1

* -----------------------------------------------------------------------------
* Input
* -----------------------------------------------------------------------------

* The input is centre + step*stair. stair counts whole steps from -{middle}
* upward and changes a quarter period ahead of each clock edge. The control
* block sets centre and step for each decision or pass.
Vstair  stair   0  pwl({stair})
Vstep   step    0  0
Vcentre centre  0  0
Bsp     inp_s   0  v = v(vcm) + (v(centre) + v(step)*v(stair))/2
Bsn     inn_s   0  v = v(vcm) - (v(centre) + v(step)*v(stair))/2
Rinp    inp_s   inp  50
Rinn    inn_s   inn  50

* DAC top plates, 129 units of MIM and 6 units of wire
Xtopp   inp     0  sky130_fd_pr__cap_mim_m3_1 w=24.27 l=24.27
Xtopn   inn     0  sky130_fd_pr__cap_mim_m3_1 w=24.27 l=24.27
Cwtopp  inp     0  55f
Cwtopn  inn     0  55f

* -----------------------------------------------------------------------------
* Comparator and the core's buffers behind it
* -----------------------------------------------------------------------------

Xdut    inp inn clk outp outn q qb valid vdda 0  hilweigh_comparator
Xbdata  outp    vssd vssd vddd vddd data   sky130_fd_sc_hd__buf_2
Xbdatan outn    vssd vssd vddd vddd datan  sky130_fd_sc_hd__buf_2
Xbvalid valid   vssd vssd vddd vddd vclk   sky130_fd_sc_hd__clkbuf_4
Cdata   data    0  40f
Cdatan  datan   0  40f
Cvclk   vclk    0  60f

.control
set wr_singlescale
set wr_vecnames
save inp inn outp outn

* Coarse pass, one decision a run by halving the bracket. Each run starts from
* the reset operating point and stops just before the clock falls.
let low  = -{span}
let high = {span}
repeat {halvings}
  let centre = (low + high)/2
  alter vcentre dc = $&centre
  tran {tstep} {tdecided}
  let last = length(time) - 1
  let decided = v(outp)[last] gt v(outn)[last]
  echo probe $&centre $&decided
  if decided
    let high = centre
  else
    let low = centre
  end
end
let centre = (low + high)/2
print centre

* fine pass
alter vcentre dc = $&centre
alter vstep dc = {fine}
tran {tstep} {tstop}
linearize v(inp) v(inn) v(outp) v(outn)
wrdata fine.txt v(inp) v(inn) v(outp) v(outn)
.endc
"""


def stair():
    points = []
    for k in range(LEVELS):
        level = k - (LEVELS - 1) / 2
        change = (k + 0.25) * PERIOD
        if k:
            points += [f"{change:.6e}", f"{level - 1:g}", f"{change + 200e-12:.6e}", f"{level:g}"]
        else:
            points += ["0", f"{level:g}"]
    return " ".join(points)


def deck_body():
    return DECK.format(period=PERIOD, middle=(LEVELS - 1) // 2, stair=stair(), span=SPAN, halvings=HALVINGS,
                       fine=FINE, tstep=f"{PERIOD / SAMPLES:.6e}", tstop=f"{LEVELS * PERIOD:.6e}",
                       tdecided=f"{STAIRCASE.decided_phase * PERIOD:.6e}")


def search(condition, name, vdd=None, temp=None):
    """Offset (V, referred to inp - inn) of this sample at one condition, by a coarse and a fine pass."""
    folder = condition.folder / name
    log = ngspice.run(folder, f"comparator offset search, {name}", deck_body(), condition, vdd, temp)
    low, high = offset.bracket(offset.probes(log), SPAN, HALVINGS)
    centre = ngspice.measures(log, ["centre"])["centre"]
    if abs(centre - (low + high) / 2) > 1e-3 * FINE:
        raise offset.OffsetError(f"{name}: the fine pass is centred at {centre * 1e3:+.4f} mV, "
                                 f"not the middle of the coarse bracket {low * 1e3:+.3f} to {high * 1e3:+.3f} mV")
    return offset.transition(*offset.decisions(offset.read_wrdata(folder / "fine.txt"), STAIRCASE))


def main():
    condition = ngspice.Condition.from_environment()

    trim = search(condition, "trim", TRIM_VDD, TRIM_TEMP)
    corner = search(condition, "corner")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"offset_trim_mv = {trim * 1e3:.4f}")
    print(f"offset_corner_mv = {corner * 1e3:.4f}")
    print(f"drift_mv = {(corner - trim) * 1e3:.4f}")
    print(f"drift_lsb = {offset.drift_lsb(corner, trim):.4f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.2f}")


if __name__ == "__main__":
    ngspice.bench(main)
