# ---------------------------------------------------------------
# loop.py  kombuf's two loops stepped in discrete time
# ---------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

SOURCE_OHM = 100e3
LOAD_F = 50e-12
STEP_S = 2e-9

# The tenth of the source period about its positive peak, for a sine
# that starts at zero phase
PEAK_PHASES = (0.2, 0.3)


class ModelError(Exception):
    pass


# ---------------------------------------------------------------
# Block figures
# ---------------------------------------------------------------

class Curve:
    """Current against voltage on a uniform grid, linear between points.

    Outside the grid the end value holds, and every such look-up is
    counted, so that a prediction can say how far it left the block run.
    """

    def __init__(self, volts, amps):
        volts = np.asarray(volts, dtype=float)
        amps = np.asarray(amps, dtype=float)
        if len(volts) < 2 or len(volts) != len(amps):
            raise ModelError("a curve needs at least two points of voltage and current")
        steps = np.diff(volts)
        if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps[0]:
            raise ModelError("a curve must sit on a uniform, rising voltage grid")
        if not np.all(np.isfinite(amps)):
            raise ModelError("a curve holds a non-finite current")
        self.first = float(volts[0])
        self.last = float(volts[-1])
        self.step = float(steps[0])
        self.amps = [float(a) for a in amps]
        self.outside = 0

    def __call__(self, volts):
        place = (volts - self.first) / self.step
        if place <= 0 or place >= len(self.amps) - 1:
            self.outside += 1
            return self.amps[0] if place <= 0 else self.amps[-1]
        index = int(place)
        share = place - index
        return self.amps[index] + share * (self.amps[index + 1] - self.amps[index])


CASES = ("p_up", "p_down", "n_up", "n_down")


@dataclass
class Blocks:
    """Figures of the four block runs at one corner, in SI units."""
    vdd: float
    r1: float
    r2: float
    r3: float
    r4: float
    lag_sp: float                  # summing-node lag from IN (and FB), negative for a lead
    tau_cmc: float                 # summing-node lag from CMC
    vt_p: float                    # trip points
    vt_n: float
    dead_zone_p: float
    dead_zone_n: float
    decisions: dict                # (rates, t_det) of each chain and direction
    skew_rise: float               # DN after DPB, inputs rising
    skew_fall: float
    ccm: float
    cmx_up: Curve
    cmx_down: Curve
    out_up: Curve
    out_down: Curve

    @property
    def a(self):
        return self.r1 / (self.r1 + self.r3)

    def decision_law(self, case):
        """t_det = t_d + k / sqrt(rate), the chain delay plus the Miller term.

        The case is p_up, p_down, n_up or n_down: the chain and the way its
        output moves. The Miller charge of the first stage is drawn through
        the network while SP ramps, so its time goes as the inverse root of
        the rate.
        """
        if case not in self.decisions:
            raise ModelError(f"no decision runs for {case}")
        rates, times = (np.asarray(values, dtype=float) for values in self.decisions[case])
        if len(rates) < 2 or len(rates) != len(times) or np.any(rates <= 0):
            raise ModelError(f"the decision law of {case} needs two or more positive ramp rates")
        basis = np.column_stack([np.ones_like(rates), 1 / np.sqrt(rates)])
        (t_d, k), *_ = np.linalg.lstsq(basis, times, rcond=None)
        # a rate-independent delay fits k to rounding, either side of zero
        if t_d < 0 or k < -1e-9 * t_d:
            raise ModelError(f"decision times {list(times)} of {case} do not fall with the ramp rate")
        return float(t_d), max(float(k), 0.0)


# ---------------------------------------------------------------
# Comparator chain
# ---------------------------------------------------------------

class Chain:
    """A sign detector: relay with a dead zone and a rate-dependent delay.

    A crossing schedules the output edge t_det(rate) later, by the law of
    the way the output moves. An opposite crossing whose edge would come
    first swallows the pending edge, as a too-short pulse dies in the chain.
    """

    def __init__(self, trip, dead_zone, law_up, law_down, level):
        self.high = trip + dead_zone / 2
        self.low = trip - dead_zone / 2
        self.laws = (law_down, law_up)
        self.decided = level
        self.pending = []          # (time, level)
        self.taps = []

    def delay(self, rate, level):
        t_d, k = self.laws[level]
        return t_d + k / math.sqrt(max(rate, 1.0))

    def sense(self, time, step, before, after):
        if self.decided == 0 and after > self.high:
            level, edge = 1, self.high
        elif self.decided == 1 and after < self.low:
            level, edge = 0, self.low
        else:
            return
        self.decided = level
        rate = abs(after - before) / step
        crossing = time - step * (after - edge) / (after - before) if after != before else time
        due = crossing + self.delay(rate, level)
        last = len(self.pending)
        if last and due <= self.pending[-1][0] and all(tap.seen < last for tap in self.taps):
            self.pending.pop()
        else:
            self.pending.append((due, level))


class Tap:
    """The chain's output as one gate sees it, shifted by its skew."""

    def __init__(self, chain, level, advance_rise=0.0, advance_fall=0.0):
        self.chain = chain
        self.level = level
        self.advance = (advance_fall, advance_rise)
        self.seen = 0
        chain.taps.append(self)

    def update(self, time):
        pending = self.chain.pending
        while self.seen < len(pending) and pending[self.seen][0] - self.advance[pending[self.seen][1]] <= time:
            self.level = pending[self.seen][1]
            self.seen += 1


# ---------------------------------------------------------------
# Loops
# ---------------------------------------------------------------

@dataclass
class Trace:
    time: np.ndarray
    out: np.ndarray
    sp: np.ndarray
    cmc: np.ndarray
    gates: tuple                   # (time, DP, DN) at each change of either
    outside: int                   # curve look-ups beyond the block runs


def settled_cmc(blocks, source):
    """CMC that holds SP at VT_P for a DC source."""
    a_source = blocks.r1 / (blocks.r1 + blocks.r3 + SOURCE_OHM)
    return (blocks.vt_p - a_source * source) / (1 - a_source)


def gated_stage(blocks):
    """The push-pull stacks: I_out(OUT) up in state 10, down in state 01."""
    up, down = blocks.out_up, blocks.out_down

    def current(p_level, n_level, out, sp, sn):
        if p_level == 1 and n_level == 0:
            return up(out)
        if p_level == 0 and n_level == 1:
            return -down(out)
        return 0.0
    return current


def simulate(blocks, source, stop, keep_from=0.0, step=STEP_S, keep_every=5, stage=None):
    """Step OUT, CMC, SP and SN from the settled state for a source(t).

    The arms are distributed RC lines, so SP and SN follow each input
    through its own first-order lag, measured on its own path. Each lag
    takes its exact step for an input held over the step, so a lag
    shorter than the step stays stable. Where the lead capacitors make
    the path from IN (and FB) lead, the input is taken that far ahead
    along its slope instead.
    """
    if stop <= keep_from or step <= 0:
        raise ModelError("the run must end after the kept window starts")
    r1, r2, r3, r4 = blocks.r1, blocks.r2, blocks.r3, blocks.r4
    r_in = r3 + SOURCE_OHM
    weight_in = (1 / r_in) / (1 / r_in + 1 / r1)
    weight_out = (1 / r4) / (1 / r4 + 1 / r2)
    decay_in = math.exp(-step / blocks.lag_sp) if blocks.lag_sp > 0 else 0.0
    lead = max(-blocks.lag_sp, 0.0)
    decay_cmc = math.exp(-step / blocks.tau_cmc)
    ccm = blocks.ccm
    output = stage or gated_stage(blocks)

    # settled start
    out = source(0.0)
    cmc = settled_cmc(blocks, out)
    lag_in, lag_out, lag_cmc = out, out, cmc
    sp = weight_in * lag_in + (1 - weight_in) * lag_cmc
    sn = weight_out * lag_out + (1 - weight_out) * lag_cmc
    chain_p = Chain(blocks.vt_p, blocks.dead_zone_p, blocks.decision_law("p_up"),
                    blocks.decision_law("p_down"), int(sp > blocks.vt_p))
    chain_n = Chain(blocks.vt_n, blocks.dead_zone_n, blocks.decision_law("n_up"),
                    blocks.decision_law("n_down"), int(sn > blocks.vt_n))
    dp = Tap(chain_p, chain_p.decided)
    dpb = Tap(chain_p, chain_p.decided, blocks.skew_rise, blocks.skew_fall)
    dn = Tap(chain_n, chain_n.decided)

    cmx_up, cmx_down = blocks.cmx_up, blocks.cmx_down
    curves = (cmx_up, cmx_down, blocks.out_up, blocks.out_down)
    for curve in curves:
        curve.outside = 0

    count = int(round(stop / step))
    keep_start = int(round(keep_from / step))
    kept = []
    gates = [(0.0, dp.level, dn.level)]

    for index in range(1, count + 1):
        time = index * step

        # gates as the chains last decided
        dp.update(time)
        dpb.update(time)
        dn.update(time)
        i_out = output(dpb.level, dn.level, out, sp, sn)
        if dp.level == 0 and dn.level == 0:
            i_cmx = cmx_up(cmc)
        elif dp.level == 1 and dn.level == 1:
            i_cmx = -cmx_down(cmc)
        else:
            i_cmx = 0.0
        if (dp.level, dn.level) != gates[-1][1:]:
            gates.append((time, dp.level, dn.level))

        # nodes
        i_r1 = (cmc - sp) / r1
        i_r2 = (cmc - sn) / r2
        i_r4 = (out - sn) / r4
        source_now = source(time)
        slope_in = (source_now - source(time - step)) / step
        slope_out = (i_out - i_r4) / LOAD_F
        lag_in = source_now + (lag_in - source_now) * decay_in + lead * slope_in
        lag_out = out + (lag_out - out) * decay_in + lead * slope_out
        lag_cmc = cmc + (lag_cmc - cmc) * decay_cmc
        sp_next = weight_in * lag_in + (1 - weight_in) * lag_cmc
        sn_next = weight_out * lag_out + (1 - weight_out) * lag_cmc
        cmc += step * (i_cmx - i_r1 - i_r2) / ccm
        out += step * (i_out - i_r4) / LOAD_F

        # detectors
        chain_p.sense(time, step, sp, sp_next)
        chain_n.sense(time, step, sn, sn_next)
        sp, sn = sp_next, sn_next

        if index >= keep_start and (index - keep_start) % keep_every == 0:
            kept.append((time, out, sp, cmc))

    data = np.array(kept)
    outside = sum(curve.outside for curve in curves)
    return Trace(data[:, 0], data[:, 1], data[:, 2], data[:, 3],
                 tuple(np.array(column) for column in zip(*gates)), outside)


# ---------------------------------------------------------------
# Gate states
# ---------------------------------------------------------------

def state_shares(gates, windows, stop):
    """Time share of each state DP DN ("00", "01", "10", "11") over the windows.

    gates is (time, DP, DN): each pair of levels holds from its time to
    the next, the last one to stop.
    """
    try:
        time, dp, dn = (np.asarray(values, dtype=float) for values in gates)
    except (TypeError, ValueError):
        raise ModelError("gate states must be three sequences of numbers") from None
    if time.ndim != 1 or len(time) == 0 or dp.shape != time.shape or dn.shape != time.shape:
        raise ModelError("gate states need equal, non-empty sequences of time, DP and DN")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ModelError("gate state times must be finite and rising")
    for name, levels in (("DP", dp), ("DN", dn)):
        if not np.all((levels == 0) | (levels == 1)):
            raise ModelError(f"{name} holds a level other than 0 and 1")
    if not windows:
        raise ModelError("no window to take the state shares over")
    if not stop >= time[-1]:
        raise ModelError(f"the gate record ends at {stop}, before its last change")
    for start, end in windows:
        if not time[0] <= start < end <= stop:
            raise ModelError(f"window {start} to {end} lies outside the gate record")

    begins = time
    ends = np.append(time[1:], stop)
    spans = np.zeros_like(time)
    for start, end in windows:
        spans += np.clip(np.minimum(ends, end) - np.maximum(begins, start), 0.0, None)
    total = sum(end - start for start, end in windows)
    codes = (2 * dp + dn).astype(int)
    return {f"{code >> 1}{code & 1}": float(np.sum(spans[codes == code]) / total) for code in range(4)}


def peak_windows(period, start, stop, phases=PEAK_PHASES):
    """Every whole window of the given phases of the period within start to stop."""
    if not period > 0 or not stop > start:
        raise ModelError("peak windows need a positive period and a span")
    # a window that meets start or stop to rounding is whole
    slack = 1e-9 * period
    windows = []
    for cycle in range(math.floor(start / period), math.ceil(stop / period) + 1):
        begin, end = ((cycle + phase) * period for phase in phases)
        if begin >= start - slack and end <= stop + slack:
            windows.append((max(begin, start), min(end, stop)))
    if not windows:
        raise ModelError(f"no whole peak window between {start} and {stop} s")
    return windows


def peak_shares(gates, period, start, stop):
    """Pull-down (DP = DN = 1) and push (DP = 1, DN = 0) shares about the positive peak."""
    shares = state_shares(gates, peak_windows(period, start, stop), stop)
    return {"pull_down": shares["11"], "push": shares["10"], "sum": shares["11"] + shares["10"]}


def sine(amplitude, frequency=1e3, middle=0.6):
    omega = 2 * math.pi * frequency
    return lambda time: middle + amplitude * math.sin(omega * time)


def constant(level):
    return lambda time: level
