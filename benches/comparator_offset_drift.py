#!/usr/bin/env python3
# =============================================================================
# comparator_offset_drift.py -- comparator offset drift from the trim condition
# =============================================================================

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hilweigh import ngspice, offset

TRIM_VDD  = 1.8
TRIM_TEMP = 27
PERIOD    = 35.714e-9                            # s, the 28 MHz decision clock
SPAN      = 32e-3                                # V, the coarse pass searches +-SPAN
HALVINGS  = 8                                    # coarse decisions, leaving a 0.25 mV bracket
LEVELS    = 9                                    # fine decisions
FINE      = 0.1e-3                               # V a fine decision, spans +-0.4 mV about the bracket
SAMPLES   = 20                                   # linearized points a period
DECISIONS = 1 + HALVINGS + LEVELS                # the first only brings the comparator to its steady state
STAIRCASE = offset.Staircase(PERIOD, DECISIONS)

DECK = """
.param period = {period}
.param half   = {{period/2}}
.param edge   = 200p

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------

Vdda    vdda    0  {{vdd}}
Vddd    vddd    0  {{vddd}}
Vssd    vssd    0  0
Vcm     vcm_s   0  0.9
Rcm     vcm_s   vcm  10

* -----------------------------------------------------------------------------
* Clock gate
* -----------------------------------------------------------------------------

Vclk    clk_s   0  pulse(0 {{vddd}} {{half}} {{edge}} {{edge}} {{half-edge}} {{period}})
Rclk    clk_s   clk_m  50
Ven     en_s    0  {{vddd}}
Ren     en_s    en_i   50
Xben    en_i    vssd vssd vddd vddd en  sky130_fd_sc_hd__buf_2
Xgate   clk_m   en   vssd vssd vddd vddd clk  sky130_fd_sc_hd__and2_1

* -----------------------------------------------------------------------------
* Input
* -----------------------------------------------------------------------------

Vdif    dif     0  0
Bsp     inp_s   0  v = v(vcm) + v(dif)/2
Bsn     inn_s   0  v = v(vcm) - v(dif)/2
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

* The trapezoidal rule left about 0.2 mV of error at the decision instant of
* the double-tail comparator, with a sign that followed the previous decision,
* so decisions near the threshold alternated. Gear integration does not.
.options method=gear

.control
set wr_singlescale
set wr_vecnames
save inp inn outp outn

* One transient, stopped after every decision to set the input of the next.
* Each decision thus follows the one before at the clock rate, as in a
* conversion. A fresh operating point for each probe left floating nodes at
* their DC values and moved the threshold by up to 0.8 mV at ss_cold.
let k = 0
while k < {last}
  let stop_time = (k + {decided_phase})*{period}
  stop when time = $&stop_time
  let k = k + 1
end

* Decision 0, well below the range's middle, settles the comparator.
* Decisions 1 to {halvings} halve the bracket, and the rest step through it in
* fine steps.
let low   = -{span}
let high  = {span}
let input = -{span}/2
alter vdif dc = $&input
tran {tstep} {tstop}
let k = 0
while k < {last}
  let final   = length(time) - 1
  let decided = v(outp)[final] gt v(outn)[final]
  if k ge 1
    if k le {halvings}
      if decided
        let high = input
      else
        let low = input
      end
    end
  end
  if k lt {halvings}
    let input = (low + high)/2
  else
    let input = (low + high)/2 + (k - {halvings} - {half_levels})*{fine}
  end
  alter vdif dc = $&input
  resume
  let k = k + 1
end
linearize v(inp) v(inn) v(outp) v(outn)
wrdata search.txt v(inp) v(inn) v(outp) v(outn)
.endc
"""


def deck_body():
    return DECK.format(period=PERIOD, last=DECISIONS - 1, decided_phase=STAIRCASE.decided_phase, halvings=HALVINGS,
                       span=SPAN, half_levels=(LEVELS - 1) // 2, fine=FINE, tstep=f"{PERIOD / SAMPLES:.6e}",
                       tstop=f"{DECISIONS * PERIOD:.6e}")


def search(condition, name, vdd=None, temp=None):
    """Offset (V, referred to inp - inn) of this sample at one condition and the chatter of its fine pass."""
    folder = condition.folder / name
    ngspice.run(folder, f"comparator offset search, {name}", deck_body(), condition, vdd, temp)
    inputs, decided = offset.decisions(offset.read_wrdata(folder / "search.txt"), STAIRCASE)

    coarse = slice(1, 1 + HALVINGS)
    fine = slice(1 + HALVINGS, None)
    low, high = offset.bracket(list(zip(inputs[coarse], decided[coarse])), SPAN, HALVINGS)
    expected = (low + high) / 2 + FINE * (np.arange(LEVELS) - (LEVELS - 1) // 2)
    if np.max(np.abs(inputs[fine] - expected)) > 0.05 * FINE:
        raise offset.OffsetError(f"{name}: the fine pass is not centred on the coarse bracket "
                                 f"{low * 1e3:+.3f} to {high * 1e3:+.3f} mV")
    return offset.transition(inputs[fine], decided[fine]), offset.chatter(inputs[fine], decided[fine])


def main():
    condition = ngspice.Condition.from_environment()

    trim, trim_chatter = search(condition, "trim", TRIM_VDD, TRIM_TEMP)
    corner, corner_chatter = search(condition, "corner")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"offset_trim_mv = {trim * 1e3:.4f}")
    print(f"offset_corner_mv = {corner * 1e3:.4f}")
    print(f"drift_mv = {(corner - trim) * 1e3:.4f}")
    print(f"drift_lsb = {offset.drift_lsb(corner, trim):.4f}")
    print(f"chatter_mv = {max(trim_chatter, corner_chatter) * 1e3:.4f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.2f}")


if __name__ == "__main__":
    ngspice.bench(main)
