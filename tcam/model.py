"""Match-line segment and staged search of the bank, as equations whose parameters are fitted to block runs.

A segment's match line obeys C(V) dV/dt = I_keeper(code, V, miss) - I_match(V, g(t)) + Cg dg/dt, from the search
line at the mismatching cell crossing vdd/2 until miss, which lags the sense inverter's DC transfer, crosses vdd/2.
The keeper at code c is c unit legs in series with the one feedback pfet. Units are volts, amperes, farads and
seconds.
"""

from dataclasses import dataclass, field
from math import erfc, log, log10, pi, sqrt

import numpy as np

from tcam.bank_measure import longest_run

STEP = 1e-12


class ModelError(ValueError):
    pass


def crossing(time, values, level, rising):
    """First time the sampled curve crosses level upward (rising) or downward, linearly interpolated, or None."""
    time = np.asarray(time, dtype=float)
    offset = np.asarray(values, dtype=float) - level
    if rising:
        index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        index = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    if not len(index):
        return None
    k = index[0]
    return float(time[k] + (time[k + 1] - time[k]) * offset[k] / (offset[k] - offset[k + 1]))


# block fits

def fit_gate_rise(time, gate, vdd, start):
    """g(t) = vdd (1 - exp(-(t - delay) / tau)) after start, from the 50% and 90% crossings of a block run."""
    half = crossing(time, gate, 0.5 * vdd, True)
    most = crossing(time, gate, 0.9 * vdd, True)
    if half is None or most is None or half < start:
        raise ModelError("the g node does not rise through 50% and 90% of vdd after its search line")
    tau = (most - half) / np.log(5)
    return half - start - tau * np.log(2), tau


def sense_threshold(ml, miss, vdd):
    """ml level at which the sense inverter's output crosses vdd/2 (DC transfer, ml rising)."""
    level = crossing(ml, miss, vdd / 2, False)
    if level is None:
        raise ModelError("the sense inverter's output does not cross vdd/2")
    return level


def fit_unit_leg(groups, weights):
    """Unit leg current against its source-drain drop: at every drop, the least-squares unit of the leg groups
    under their binary weights, sum(w I_w) / sum(w^2)."""
    if len(groups) != len(weights) or not groups:
        raise ModelError("one current curve is needed for every leg group")
    groups = np.array([np.asarray(g, dtype=float) for g in groups])
    weights = np.asarray(weights, dtype=float)
    return weights @ groups / (weights @ weights)


def capacitance_curve(time, ml, current, grid):
    """Large-signal match-line capacitance against ml, i / (dV/dt), from a ramp of ml that a source forces
    downward with no match or keeper current, the sense inverter switching on the way (current is what the source
    drives into ml), on the given grid."""
    ml = np.asarray(ml, dtype=float)
    slope = np.gradient(ml, np.asarray(time, dtype=float))
    swing = ml.max() - ml.min()
    inside = (ml > ml.min() + 0.02 * swing) & (ml < ml.max() - 0.02 * swing)
    falling = inside & (slope < -0.5 * np.max(np.abs(slope)))
    if falling.sum() < 4:
        raise ModelError("the capacitance ramp does not fall")
    levels, values = ml[falling], np.asarray(current, dtype=float)[falling] / slope[falling]
    order = np.argsort(levels)
    levels, values = levels[order], values[order]
    if np.any(values <= 0):
        raise ModelError("the capacitance ramp gave a capacitance that is not positive")
    return np.interp(grid, levels, values)


def fit_gate_coupling(time, ml, gate, match, capacitance, start, threshold):
    """Coupling capacitance from g into ml, by least squares on Cg dg/dt = C(V) dV/dt + I_match(V, g) over a
    one-bit discharge at code 0, from start until ml reaches the threshold. capacitance gives C(V)."""
    stop = crossing(time, ml, threshold, False)
    if stop is None or stop <= start:
        raise ModelError("the block's match line does not fall to the sense threshold")
    grid = np.arange(start, stop, 10 * STEP)
    if len(grid) < 4:
        raise ModelError("too few points in the coupling fit")
    levels = np.interp(grid, time, ml)
    gates = np.interp(grid, time, gate)
    middle = np.interp((grid[1:] + grid[:-1]) / 2, grid, levels)
    charge = capacitance(middle) * np.diff(levels) + match(middle, (gates[1:] + gates[:-1]) / 2) * np.diff(grid)
    rise = np.diff(gates)
    return float(rise @ charge / (rise @ rise))


def fit_sense_tau(time, ml, miss, transfer_ml, transfer, vdd, start):
    """Time constant with which miss follows the sense inverter's DC transfer of the block's own ml, chosen so
    that it rises through vdd/2 when the block's miss did."""
    target = crossing(time, miss, vdd / 2, True)
    if target is None or target <= start:
        raise ModelError("the block's miss does not rise through vdd/2")
    grid = np.arange(start, target + 2e-9, STEP)
    drive = np.interp(np.interp(grid, time, ml), transfer_ml, transfer)

    def rise_time(tau):
        level = float(np.interp(start, time, miss))
        for t, wanted in zip(grid, drive):
            level += (wanted - level) / tau * STEP
            if level >= vdd / 2:
                return t
        return np.inf

    low, high = STEP, 5e-9
    if rise_time(low) > target:
        raise ModelError("miss rises later than its DC transfer allows")
    for _ in range(40):
        tau = (low + high) / 2
        low, high = (tau, high) if rise_time(tau) < target else (low, tau)
    return (low + high) / 2


# currents

@dataclass
class MatchCurrent:
    """Match transistor current (with the footer on) on a grid of ml levels, one row a g level. Below the lowest
    g level the current falls linearly to zero at g = 0."""
    ml: np.ndarray
    gate: np.ndarray
    table: np.ndarray

    def at(self, ml, gate):
        index = int(np.clip(np.searchsorted(self.ml, ml) - 1, 0, len(self.ml) - 2))
        share = float(np.clip((ml - self.ml[index]) / (self.ml[index + 1] - self.ml[index]), 0.0, 1.0))
        column = self.table[:, index] * (1 - share) + self.table[:, index + 1] * share
        return float(np.interp(gate, np.concatenate(([0.0], self.gate)), np.concatenate(([0.0], column))))

    def __call__(self, ml, gate):
        return np.array([self.at(v, g) for v, g in zip(np.atleast_1d(ml), np.atleast_1d(gate))])


@dataclass
class Keeper:
    """c unit legs in series with the feedback pfet. The unit leg is a current against its drop. The feedback
    pfet is a table against the level of its gate, the sense inverter's output miss (first axis), ml and kp."""
    vdd: float
    drop: np.ndarray
    unit: np.ndarray
    miss: np.ndarray
    ml: np.ndarray
    kp: np.ndarray
    feedback: np.ndarray
    curves: dict = field(default_factory=dict)

    def legs(self, code, kp):
        return code * np.interp(self.vdd - kp, self.drop, self.unit)

    def curve(self, code):
        """Current at code on the (miss, ml) grid: kp settles where the legs carry what the feedback pfet
        passes."""
        if code not in self.curves:
            low = np.broadcast_to(self.ml, self.feedback.shape[:2]).copy()
            high = np.full(low.shape, self.vdd)
            for _ in range(40):
                kp = (low + high) / 2
                passed = np.array([[np.interp(kp[i, j], self.kp, self.feedback[i, j])
                                    for j in range(len(self.ml))] for i in range(len(self.miss))])
                above = self.legs(code, kp) > passed
                low, high = np.where(above, kp, low), np.where(above, high, kp)
            self.curves[code] = self.legs(code, (low + high) / 2)
        return self.curves[code]

    def at(self, code, ml, miss):
        table = self.curve(code)
        column = np.array([np.interp(ml, self.ml, row) for row in table])
        return float(np.interp(miss, self.miss, column))


# segment and search

@dataclass
class Segment:
    """One segment. Its match line has a capacitance curve against ml (on the grid ml), and g couples into it.
    transfer is the sense inverter's DC output against ml (on the keeper's ml grid), and miss follows it with
    the time constant sense_tau of the segment's own load."""
    vdd: float
    ml: np.ndarray
    capacitance_curve: np.ndarray
    gate_coupling: float
    match: MatchCurrent
    keeper: Keeper
    transfer: np.ndarray
    threshold: float
    gate_delay: float
    gate_tau: float
    sense_tau: float

    def capacitance(self, ml):
        return np.interp(ml, self.ml, self.capacitance_curve)

    def gate(self, t):
        return np.where(t > self.gate_delay, self.vdd * (1 - np.exp(-(t - self.gate_delay) / self.gate_tau)), 0.0)

    def sensed(self, ml):
        return float(np.interp(ml, self.keeper.ml, self.transfer))

    def static(self, code):
        """Keeper current on the ml grid with miss at its DC level."""
        table = self.keeper.curve(code)
        return np.array([np.interp(self.transfer[j], self.keeper.miss, table[:, j])
                         for j in range(len(self.keeper.ml))])

    def discharge(self, code, level, start, stop, gate=None):
        """Time at which miss rises through vdd/2, ml starting at level at time start, or None if it holds to
        stop. gate gives g against time, by default its rise after the search line, which also couples into ml."""
        gate = gate or self.gate
        t, v = start, level
        miss = self.sensed(level)
        g = float(gate(t))
        while t < stop:
            push = self.keeper.at(code, v, miss) if code else 0.0
            pull = self.match.at(v, g)
            lift = float(gate(t + STEP)) - g
            v = min(v + ((push - pull) * STEP + self.gate_coupling * lift) / self.capacitance(v), self.vdd)
            g += lift
            rise = (self.sensed(v) - miss) / self.sense_tau * STEP
            if miss + rise >= self.vdd / 2:
                return t + STEP * (self.vdd / 2 - miss) / rise
            miss += rise
            t += STEP
        return None

    def restore(self, code, level, start, stop):
        """ml after the keeper alone has pulled it up from level between start and stop."""
        keeper = self.static(code)
        t, v = start, level
        while t < stop:
            v = min(v + float(np.interp(v, self.keeper.ml, keeper)) / self.capacitance(v) * STEP, self.vdd)
            t += STEP
        return v

    def droop(self, curve, leakage, coupling, ripple, start, stop):
        """ml of an all-match segment against time, precharged to the supply at start: the keeper's current curve
        (on the keeper's ml grid, taken against ml less the ripple) against leakage(t), plus coupling times the
        ripple's slope. Returns (time, ml)."""
        times = np.arange(start, stop, STEP)
        levels = np.empty_like(times)
        v = self.vdd + ripple(start)
        for k, t in enumerate(times):
            levels[k] = v
            shift = ripple(t)
            push = float(np.interp(v - shift, self.keeper.ml, curve))
            v += (push - leakage(t)) / self.capacitance(v) * STEP + coupling * (ripple(t + STEP) - shift)
        return times, levels


def fit_leakage(time, ml, capacitance, start, stop, window=0.25e-9):
    """Net current out of the match line of an all-match segment with its keeper off, I = -C(ml) dml/dt over
    windows of window from start to stop, as (times, currents). It is the match devices' leakage less the charge
    that the rising floating g nodes couple in through their gate overlap, so it can be negative."""
    grid = np.arange(start, stop + window / 2, window)
    if len(grid) < 3:
        raise ModelError("the leakage run is shorter than two windows")
    levels = np.interp(grid, time, ml)
    middle = (grid[1:] + grid[:-1]) / 2
    return middle, -capacitance(np.interp(middle, time, ml)) * np.diff(levels) / np.diff(grid)


def fit_coupling(time, ml_ripple, ml_still, ripple, start, stop):
    """Share of the supply ripple that appears on a floating match line, by least squares of the difference of
    two runs, with and without ripple, against ripple(t) - ripple(start)."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise ModelError("the ripple run holds too few points")
    swing = np.array([ripple(t) - ripple(start) for t in time[inside]])
    if np.ptp(swing) <= 0:
        raise ModelError("the ripple does not move within the evaluation")
    difference = ml_ripple[inside] - np.interp(time[inside], time, ml_still)
    coupling = float(np.dot(swing, difference) / np.dot(swing, swing))
    if not -0.1 <= coupling <= 1.1:
        raise ModelError(f"a supply coupling of {coupling:.3g} is not a share of the ripple")
    return coupling


@dataclass
class Search:
    """The staged search of one word. Times run from the search line at the mismatching cell crossing vdd/2."""
    segment: Segment
    timing: Segment
    stage2_segment: Segment
    start_level: float
    timing_level: float
    evaluation: float
    output_delay: dict
    timer: float
    stage_gate: float
    footer: float
    share: float
    line_skew: float

    def segment0(self, code):
        """Single-mismatch delay in segment 0, or None if it holds through the evaluation."""
        t = self.segment.discharge(code, self.start_level, 0.0, self.evaluation)
        return None if t is None else t + self.output_delay["segment0"]

    def timing_miss(self, code):
        """T's miss at vdd/2 after its own line, T being a segment 0 on the replica line whose miss drives the
        stage timer."""
        return self.timing.discharge(code, self.timing_level, 0.0, self.evaluation)

    def enable(self, code):
        """en of the stage-2 segments at vdd/2: T's own discharge at this code, the timer and the stage gate."""
        miss = self.timing_miss(code)
        return None if miss is None else miss - self.line_skew + self.timer + self.stage_gate

    def stage2(self, code):
        """Single-mismatch delay in a stage-2 segment, or None if T or the segment holds through the evaluation.
        The segment's ml has shared charge with its footer node as g rose and the keeper has pulled it back
        until en."""
        en = self.enable(code)
        if en is None or en >= self.evaluation:
            return None
        shared = self.segment.gate_delay + self.segment.gate_tau * np.log(2)
        level = self.stage2_segment.restore(code, self.start_level - self.share, shared, en)
        t = self.stage2_segment.discharge(code, level, en + self.footer, self.evaluation,
                                          gate=lambda _: self.segment.vdd)
        return None if t is None else t + self.output_delay["stage2"]


def compared_codes(ratios, limit):
    """Code 0 and every code whose keeper carries at most limit of the match current."""
    return [code for code, ratio in enumerate(ratios) if code == 0 or ratio <= limit]


def delay_error(model_delays, transistor_delays, codes):
    """Worst absolute error in percent over codes; a side that holds at a compared code is a 100% error."""
    worst = 0.0
    for code in codes:
        ours, theirs = model_delays[code], transistor_delays[code]
        if ours is None or theirs is None or theirs <= 0:
            error = 100.0
        else:
            error = abs(ours - theirs) / theirs * 100
        worst = max(worst, error)
    return worst


def hold_disagreements(model_delays, transistor_delays, codes):
    """Codes at which one side discharges within the evaluation and the other holds."""
    return [code for code in codes if (model_delays[code] is None) != (transistor_delays[code] is None)]


def window(hold, discharge):
    """(low, high) of the longest run of codes at which the all-match segment holds and the one-bit segment
    discharges, the lowest on a tie, or None."""
    return longest_run([h and d for h, d in zip(hold, discharge)])


def normal_tail(z):
    """Probability that a standard normal variable lies below -z."""
    return 0.5 * erfc(z / sqrt(2))


def log10_normal_tail(z):
    """log10 of normal_tail(z), by its asymptotic series where the tail itself underflows."""
    tail = normal_tail(z)
    if tail > 1e-250:
        return log10(tail)
    series = 1 - 1 / z ** 2 + 3 / z ** 4
    return (-z * z / 2 - log(z * sqrt(2 * pi)) + log(series)) / log(10)


def table_error_log10(margins, segments):
    """log10 of the probability that any of segments segments senses wrongly, each failing when its margin, a
    normal variable with the sampled mean and spread, is negative. margins holds one array of samples per
    failure. The union bound is exact enough where the probability is small, and 1 caps it."""
    worst = -np.inf
    for samples in margins:
        samples = np.asarray(samples, dtype=float)
        if len(samples) < 2:
            raise ModelError("a margin needs at least two mismatch samples")
        spread = samples.std(ddof=1)
        if spread <= 0:
            raise ModelError("mismatch samples show no spread")
        worst = max(worst, log10_normal_tail(samples.mean() / spread))
    return min(0.0, worst + log10(segments))
