# =============================================================================
# offset.py -- comparator input offset from a staircase of decisions
# =============================================================================

from dataclasses import dataclass

import numpy as np

from hilweigh import comparator_timing, ngspice

LSB       = 2.0 / 1024                           # V, 2 V differential full scale
COLUMNS   = ("time", "v(inp)", "v(inn)", "v(outp)", "v(outn)")
PERIOD    = 35.714e-9                            # s, the 28 MHz decision clock
SPAN      = 32e-3                                # V, the coarse pass searches +-SPAN
HALVINGS  = 8                                    # coarse decisions, leaving a 0.25 mV bracket
LEVELS    = 9                                    # fine decisions
FINE      = 0.1e-3                               # V a fine decision, spans +-0.4 mV about the bracket
SAMPLES   = 20                                   # linearized points a period
DECISIONS = 1 + HALVINGS + LEVELS                # the first only brings the comparator to its steady state


class OffsetError(ValueError):
    pass


@dataclass(frozen=True)
class Staircase:
    """One input level a clock period, each held through one decision."""

    period:        float                         # s
    count:         int                           # decisions
    input_phase:   float = 0.45                  # share of a period, just before the clock edge
    decided_phase: float = 0.95                  # share of a period, just before reset

    @property
    def middle(self):
        return self.count / 2


STAIRCASE = Staircase(PERIOD, DECISIONS)


# =============================================================================
# Reading
# =============================================================================

def read_wrdata(path, columns=COLUMNS):
    try:
        return comparator_timing.read_wrdata(path, columns, min_rows=2)
    except comparator_timing.TimingError as error:
        raise OffsetError(str(error)) from error


# =============================================================================
# Decisions
# =============================================================================

def decisions(record, staircase):
    """Differential input and decision (1 when outp wins) of every period."""
    time = record["time"]
    starts = staircase.period * np.arange(staircase.count)
    decided = starts + staircase.decided_phase * staircase.period
    if time[0] > starts[0] + staircase.input_phase * staircase.period or time[-1] < decided[-1]:
        raise OffsetError(f"record spans {time[0]:.4g} to {time[-1]:.4g} s, short of {staircase.count} decisions")

    sampled = starts + staircase.input_phase * staircase.period
    inputs = np.interp(sampled, time, record["v(inp)"] - record["v(inn)"])
    outp = np.interp(decided, time, record["v(outp)"])
    outn = np.interp(decided, time, record["v(outn)"])
    swing = max(np.max(record["v(outp)"]), np.max(record["v(outn)"]))
    if not swing > 0:
        raise OffsetError("the output pair never rose")
    unresolved = np.nonzero(np.abs(outp - outn) < swing / 2)[0]
    if len(unresolved):
        raise OffsetError(f"decision {unresolved[0]} unresolved before reset")
    return inputs, (outp > outn).astype(int)


def transition(inputs, decided, band=0.3e-3):
    """The input where as many decisions lie below as above, midway between two levels.

    Near the threshold, decisions may turn back and forth over at most band
    (V), which is the numerical noise of the simulation. The input where the
    count of zeros ends is then the equal-count point."""
    inputs = np.asarray(inputs, dtype=float)
    decided = np.asarray(decided, dtype=int)
    if inputs.size < 2 or inputs.shape != decided.shape:
        raise OffsetError("inputs and decisions must be records of equal length, two or more")
    if np.any(np.diff(inputs) <= 0):
        raise OffsetError("the staircase must rise")
    if decided[-1] != 1:
        raise OffsetError(f"decision at {inputs[-1] * 1e3:+.3f} mV was 0, the offset is above the range")
    if decided[0] != 0:
        raise OffsetError(f"decision at {inputs[0] * 1e3:+.3f} mV was 1, the offset is below the range")
    first_one = int(np.argmax(decided == 1))
    last_zero = int(decided.size - 1 - np.argmax(decided[::-1] == 0))
    if last_zero > first_one and inputs[last_zero] - inputs[first_one] > band:
        raise OffsetError(f"decisions {''.join(map(str, decided))} turn more than once over "
                          f"{(inputs[last_zero] - inputs[first_one]) * 1e3:.3f} mV")
    zeros = int(np.sum(decided == 0))
    return 0.5 * (inputs[zeros - 1] + inputs[zeros])


def chatter(inputs, decided):
    """Span (V) of the inputs over which decisions turn back and forth, zero for a clean step."""
    inputs = np.asarray(inputs, dtype=float)
    decided = np.asarray(decided, dtype=int)
    first_one = int(np.argmax(decided == 1))
    last_zero = int(decided.size - 1 - np.argmax(decided[::-1] == 0))
    return max(0.0, inputs[last_zero] - inputs[first_one])


# =============================================================================
# Coarse bracket
# =============================================================================

def bracket(found, span, halvings, tolerance=10e-6, centre=0.0):
    """The bracket that the coarse (input, decision) pairs leave, each checked to probe the middle of the one before."""
    if len(found) != halvings:
        raise OffsetError(f"{len(found)} coarse decisions, {halvings} expected")
    low, high = centre - span, centre + span
    for value, decided in found:
        middle = (low + high) / 2
        if abs(value - middle) > tolerance:
            raise OffsetError(f"coarse decision at {value * 1e3:+.4f} mV, the bracket's middle is {middle * 1e3:+.4f} mV")
        low, high = (low, middle) if decided else (middle, high)
    return low, high


def drift_lsb(corner, trim):
    return abs(corner - trim) / LSB


# =============================================================================
# Search on the comparator
# =============================================================================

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
let low   = {low}
let high  = {high}
let input = {start}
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


def deck_body(centre=0.0):
    return DECK.format(period=PERIOD, last=DECISIONS - 1, decided_phase=STAIRCASE.decided_phase, halvings=HALVINGS,
                       low=f"{centre - SPAN:.9e}", high=f"{centre + SPAN:.9e}", start=f"{centre - SPAN / 2:.9e}",
                       half_levels=(LEVELS - 1) // 2, fine=FINE, tstep=f"{PERIOD / SAMPLES:.6e}",
                       tstop=f"{DECISIONS * PERIOD:.6e}")


def search(condition, name, vdd=None, temp=None, centre=0.0):
    """Offset (V, referred to inp - inn) of this sample at one condition and the chatter of its fine pass.

    The coarse pass searches centre +- SPAN.
    """
    folder = condition.folder / name
    ngspice.run(folder, f"comparator offset search, {name}", deck_body(centre), condition, vdd, temp)
    inputs, decided = decisions(read_wrdata(folder / "search.txt"), STAIRCASE)

    coarse = slice(1, 1 + HALVINGS)
    fine = slice(1 + HALVINGS, None)
    low, high = bracket(list(zip(inputs[coarse], decided[coarse])), SPAN, HALVINGS, centre=centre)
    expected = (low + high) / 2 + FINE * (np.arange(LEVELS) - (LEVELS - 1) // 2)
    if np.max(np.abs(inputs[fine] - expected)) > 0.05 * FINE:
        raise OffsetError(f"{name}: the fine pass is not centred on the coarse bracket "
                          f"{low * 1e3:+.3f} to {high * 1e3:+.3f} mV")
    return transition(inputs[fine], decided[fine]), chatter(inputs[fine], decided[fine])
