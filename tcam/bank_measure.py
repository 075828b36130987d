"""Figures of the bank bench, from the waveforms that benches/bank.sp writes.

Run by signoff after each bank run (python3 -m tcam.bank_measure); reads $SIGNOFF_DIR/bank.raw and prints
`name = number` lines. Any missing vector, missing edge or failed calibration raises, so the run fails.
"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tcam import cases, raw
from tcam.organisation import ROWS, SEGMENT, SEGMENTS, TABLE_ROWS, WIDTH, WORD_LINES

BITS_PER_SEARCH = WIDTH * TABLE_ROWS
GROUPS = ("phase", "sl", "ml", "ws", "stage", "cell", "periph")
RAIL_MARGIN = 0.2
SEARCH_LINES = ([f"xbank.sl{k}" for k in range(WIDTH)] + [f"xbank.slb{k}" for k in range(WIDTH)]
                + ["xbank.sl_far"])


class MeasureError(RuntimeError):
    pass


class Waves:
    """Sampled node voltages and source currents with interpolation and threshold crossings."""

    def __init__(self, vectors):
        if "time" not in vectors:
            raise MeasureError("no time vector")
        self.time = np.asarray(vectors["time"], dtype=float)
        if len(self.time) < 2 or np.any(np.diff(self.time) < 0):
            raise MeasureError("time is not increasing")
        self.vectors = vectors

    def __call__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise MeasureError(f"vector {name} was not saved") from None

    def at(self, name, when):
        return float(np.interp(when, self.time, self(name)))

    def crossings(self, name, level, rising, start=-np.inf, stop=np.inf):
        """Times at which the vector crosses level, upward when rising, else downward."""
        values = self(name) - level
        before, after = values[:-1], values[1:]
        if rising:
            index = np.nonzero((before < 0) & (after >= 0))[0]
        else:
            index = np.nonzero((before > 0) & (after <= 0))[0]
        t0, t1 = self.time[index], self.time[index + 1]
        times = t0 + (t1 - t0) * before[index] / (before[index] - after[index])
        return times[(times >= start) & (times <= stop)]

    def first_crossing(self, name, level, rising, start, stop):
        found = self.crossings(name, level, rising, start, stop)
        return float(found[0]) if len(found) else None

    def minimum(self, name, start, stop):
        inside = (self.time >= start) & (self.time <= stop)
        values = self(name)[inside]
        edges = [self.at(name, start), self.at(name, stop)]
        return float(min(values.min(), *edges)) if len(values) else min(edges)

    def integral(self, name, start, stop):
        inside = (self.time > start) & (self.time < stop)
        times = np.concatenate(([start], self.time[inside], [stop]))
        values = np.interp(times, self.time, self(name))
        return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


@dataclass
class Cycle:
    rise: float
    fall: float
    next_rise: float
    kind: str
    key: str
    wl_rows: tuple
    code: int
    ready: bool
    fail: bool


def bank_node(name):
    return f"v({name})"


def logic_level(waves, name, when, vdd):
    return waves.at(bank_node(name), when) > vdd / 2


def near_rail(waves, name, when, vdd, high):
    """True if the node lies within RAIL_MARGIN of vdd of the rail it should hold."""
    value = waves.at(bank_node(name), when)
    return value >= (1 - RAIL_MARGIN) * vdd if high else value <= RAIL_MARGIN * vdd


def cycles(waves, vdd):
    """Each evaluation (clock high) with the operation that the logic applied to it."""
    rises = waves.crossings(bank_node("clk"), vdd / 2, True)
    falls = waves.crossings(bank_node("clk"), vdd / 2, False)
    found = []
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > rise) & (falls < next_rise)]
        if len(fall) != 1:
            raise MeasureError(f"clock has {len(fall)} falling edges after {rise * 1e9:.2f} ns")
        when = rise + 0.5e-9
        key = "".join("X" if not logic_level(waves, f"care{k}", when, vdd)
                      else "1" if logic_level(waves, f"key{k}", when, vdd) else "0" for k in range(WIDTH))
        we = logic_level(waves, "we", when, vdd)
        access = logic_level(waves, "access", when, vdd)
        rows = tuple(r for r in range(WORD_LINES) if logic_level(waves, f"wl_in{r}", when, vdd))
        if we:
            kind = "write"
        elif access:
            kind = "read"
        elif key != "X" * WIDTH:
            kind = "search"
        else:
            kind = "idle"
        code = sum(logic_level(waves, f"code{bit}", when, vdd) << bit for bit in range(3))
        found.append(Cycle(rise, float(fall[0]), next_rise, kind, key, rows, code,
                           logic_level(waves, "ready", when, vdd), logic_level(waves, "fail", when, vdd)))
    return found


def longest_run(passing):
    """(low, high) of the longest run of passing codes, the lowest such run on a tie, or None."""
    best, start = None, None
    for code in range(len(passing) + 1):
        if code < len(passing) and passing[code]:
            start = code if start is None else start
            continue
        if start is not None and (best is None or code - 1 - start > best[1] - best[0]):
            best = (start, code - 1)
        start = None
    return best


def calibration(waves, found, vdd):
    """Window seen on R0 and R1 at each code, and the check that the logic took its middle."""
    before_ready = [cycle for cycle in found if cycle.kind == "search" and not cycle.ready]
    codes = [cycle.code for cycle in before_ready]
    if sorted(codes) != list(range(8)):
        raise MeasureError(f"calibration searched codes {codes}, not 0 to 7 once each")
    # the logic's own view of R0 and R1, so vdd/2 and no rail margin
    passing = [False] * 8
    for cycle in before_ready:
        r0_match = logic_level(waves, "match16", cycle.fall, vdd)
        r1_match = logic_level(waves, "match17", cycle.fall, vdd)
        passing[cycle.code] = r0_match and not r1_match
    window = longest_run(passing)
    if window is None:
        raise MeasureError("no keeper code passed on R0 and R1")
    after = [cycle for cycle in found if cycle.ready]
    if not after:
        raise MeasureError("ready never rose")
    if any(cycle.fail for cycle in after):
        raise MeasureError("the logic raised fail")
    middle = (window[0] + window[1]) // 2
    if any(cycle.code != middle for cycle in after):
        raise MeasureError(f"the logic runs code {after[0].code}, the window {window} has middle {middle}")
    return window, middle


def segment_matches(word, key, segment):
    trits = range(segment * SEGMENT, (segment + 1) * SEGMENT)
    return all(word[k] == "X" or key[k] == "X" or word[k] == key[k] for k in trits)


def measure(waves, vdd, table, keys):
    found = cycles(waves, vdd)
    window, code = calibration(waves, found, vdd)
    searches = [cycle for cycle in found if cycle.kind == "search" and cycle.ready]
    reads = [cycle for cycle in found if cycle.kind == "read" and cycle.ready]
    if len(searches) != len(keys):
        raise MeasureError(f"{len(searches)} searches after calibration, {len(keys)} keys")
    if len(reads) != TABLE_ROWS:
        raise MeasureError(f"{len(reads)} reads after calibration, {TABLE_ROWS} rows")
    figures = {"code_trimmed": code, "window_low": window[0], "window_high": window[1]}

    # flags
    correct = 0
    for cycle, key in zip(searches, keys):
        if cycle.key != key:
            raise MeasureError(f"search at {cycle.rise * 1e9:.1f} ns applied {cycle.key}, the case is {key}")
        for row in range(TABLE_ROWS):
            correct += near_rail(waves, f"match{row}", cycle.fall, vdd, cases.matches(table[row], key))
    figures["flags_correct"] = correct

    # search time
    slowest = 0.0
    for cycle, key in zip(searches, keys):
        start = waves.first_crossing(bank_node("xbank.eval"), vdd / 2, True, cycle.rise, cycle.fall)
        if start is None:
            raise MeasureError(f"eval did not rise after {cycle.rise * 1e9:.1f} ns")
        for row in range(TABLE_ROWS):
            if cases.matches(table[row], key):
                continue
            flag = waves.first_crossing(bank_node(f"match{row}"), vdd / 2, False, start, cycle.next_rise)
            if flag is None:
                raise MeasureError(f"match{row} never fell in the search at {cycle.rise * 1e9:.1f} ns")
            slowest = max(slowest, flag - start)
    figures["search_time_ns"] = slowest * 1e9

    # energy over the searches
    start, stop = searches[0].rise, searches[-1].next_rise
    total = 0.0
    for group in GROUPS:
        energy = -waves.integral(f"i(vdd_{group})", start, stop) * vdd
        figures[f"energy_{group}_pj"] = energy / len(searches) * 1e12
        total += energy
    figures["energy_fj_per_bit"] = total / (len(searches) * BITS_PER_SEARCH) * 1e15

    # droop of matching segments
    droop = 0.0
    for cycle, key in zip(searches, keys):
        for row in range(ROWS):
            word = table[row] if row < TABLE_ROWS else "X" * WIDTH
            for segment in range(SEGMENTS):
                if not segment_matches(word, key, segment):
                    continue
                name = bank_node(f"xbank.xarray.xrow{row}.xseg{segment}.ml")
                droop = max(droop, waves.at(name, cycle.rise) - waves.minimum(name, cycle.rise, cycle.fall))
    figures["droop_mv"] = droop * 1e3

    # read back
    words = 0
    margin = np.inf
    for cycle in reads:
        if len(cycle.wl_rows) != 1 or cycle.wl_rows[0] >= TABLE_ROWS:
            raise MeasureError(f"read at {cycle.rise * 1e9:.1f} ns opens rows {cycle.wl_rows}")
        word = table[cycle.wl_rows[0]]
        clean = True
        for k in range(WIDTH):
            for side, high in (("z", word[k] == "0"), ("o", word[k] == "1")):
                name = f"rd_{side}{k}"
                clean &= near_rail(waves, name, cycle.fall, vdd, high)
                edges = waves.crossings(bank_node(name), vdd / 2, True, cycle.rise, cycle.fall)
                if len(edges):
                    margin = min(margin, cycle.fall - edges[-1])
        words += clean
    if not np.isfinite(margin):
        raise MeasureError("no read data rose in any read")
    figures["words_correct"] = words
    figures["read_margin_ns"] = margin * 1e9

    # bit lines held through the searches
    bit_lines = [f"{line}{k}" for k in range(WIDTH) for line in ("blz", "blz_n", "blo", "blo_n")]
    figures["bitline_low_mv"] = min(waves.minimum(bank_node(f"xbank.{line}"), start, stop) for line in bit_lines) * 1e3

    flag_valid, read_valid, hold = output_window(waves, found, vdd)
    figures["flag_valid_ns"] = flag_valid * 1e9
    figures["read_valid_ns"] = read_valid * 1e9
    figures["output_hold_ns"] = hold * 1e9
    figures["falling_gap_ns"] = falling_gap(waves, found, vdd) * 1e9
    figures["rising_gap_ns"] = rising_gap(waves, found, vdd) * 1e9
    figures["stage_margin_ns"] = stage_margin(waves, found, vdd) * 1e9
    figures["cycles"] = len(found)
    return figures


def output_window(waves, found, vdd):
    """Latest settling of a flag after the rising edge in a search and of a read bit in a read, and the
    earliest change of either after the falling edge that captures it, over the cycles in service."""
    flags = [f"match{r}" for r in range(TABLE_ROWS)]
    bits = [f"rd_{side}{k}" for side in ("z", "o") for k in range(WIDTH)]
    settle = {"search": -np.inf, "read": -np.inf}
    hold = np.inf
    for cycle in found:
        if not cycle.ready or cycle.kind not in settle:
            continue
        names = flags if cycle.kind == "search" else bits
        for name in names:
            for rising in (True, False):
                edges = waves.crossings(bank_node(name), vdd / 2, rising, cycle.rise, cycle.fall)
                if len(edges):
                    settle[cycle.kind] = max(settle[cycle.kind], edges[-1] - cycle.rise)
                later = waves.first_crossing(bank_node(name), vdd / 2, rising, cycle.fall, cycle.next_rise)
                if later is not None:
                    hold = min(hold, later - cycle.fall)
    if not np.isfinite(settle["search"]) or not np.isfinite(settle["read"]):
        raise MeasureError("no flag or no read bit switched in service")
    if not np.isfinite(hold):
        raise MeasureError("no flag or read bit returned after a falling edge")
    return settle["search"], settle["read"], hold


def falling_gap(waves, found, vdd):
    """Smallest time from the last driven line below 10% of vdd to pre above 10%, after each falling edge."""
    gap = np.inf
    driven_lines = SEARCH_LINES + [f"xbank.wl{r}" for r in range(WORD_LINES)] + ["xbank.wl_far"]
    for cycle in found:
        pre = waves.first_crossing(bank_node("xbank.pre"), 0.1 * vdd, True, cycle.fall, cycle.next_rise)
        if pre is None:
            raise MeasureError(f"pre did not rise after {cycle.fall * 1e9:.1f} ns")
        low = -np.inf
        for line in driven_lines:
            if waves.at(bank_node(line), cycle.fall) <= 0.1 * vdd:
                continue
            down = waves.first_crossing(bank_node(line), 0.1 * vdd, False, cycle.fall, cycle.next_rise)
            if down is None:
                raise MeasureError(f"{line} stayed high after {cycle.fall * 1e9:.1f} ns")
            low = max(low, down)
        if np.isfinite(low):
            gap = min(gap, pre - low)
    if not np.isfinite(gap):
        raise MeasureError("no line was high at any falling edge")
    return gap


def rising_gap(waves, found, vdd):
    """Smallest time from pre below 10% of vdd to the first search line above 10%, within each evaluation."""
    gap = np.inf
    for cycle in found:
        first = np.inf
        for line in SEARCH_LINES:
            # a line already up at the rising edge rose while pre was high, which this gap cannot show
            if waves.at(bank_node(line), cycle.rise) > 0.1 * vdd:
                raise MeasureError(f"{line} was above 10% of vdd at the rising edge at {cycle.rise * 1e9:.1f} ns")
            up = waves.first_crossing(bank_node(line), 0.1 * vdd, True, cycle.rise, cycle.fall)
            if up is not None:
                first = min(first, up)
        if not np.isfinite(first):
            continue
        pre = waves.first_crossing(bank_node("xbank.pre"), 0.1 * vdd, False, cycle.rise, cycle.fall)
        if pre is None:
            raise MeasureError(f"a search line rose but pre did not fall after {cycle.rise * 1e9:.1f} ns")
        gap = min(gap, first - pre)
    if not np.isfinite(gap):
        raise MeasureError("no search line rose in any evaluation")
    return gap


def stage_margin(waves, found, vdd):
    """Smallest time from t_miss rising to eval2_n falling, both through vdd/2 within the evaluation."""
    margin = np.inf
    for cycle in found:
        required = cycle.kind == "search" and cycle.ready
        miss = waves.first_crossing(bank_node("xbank.t_miss"), vdd / 2, True, cycle.rise, cycle.fall)
        # eval2_n is taken from the whole evaluation, so an eval2 ahead of T's miss gives a negative
        # margin. Outside the searches a late t_miss can find eval already falling, and the cycle is skipped.
        stage = waves.first_crossing(bank_node("xbank.eval2_n"), vdd / 2, False, cycle.rise, cycle.fall)
        if miss is None or stage is None:
            if required:
                edge = "t_miss did not rise" if miss is None else "eval2_n did not fall"
                raise MeasureError(f"{edge} in the search at {cycle.rise * 1e9:.1f} ns")
            continue
        margin = min(margin, stage - miss)
    if not np.isfinite(margin):
        raise MeasureError("t_miss and eval2_n switched in no evaluation")
    return margin


def run_cost(log):
    """CPU seconds and peak memory that ngspice reported for the run (its rusage lines)."""
    seconds = re.search(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    size = re.search(r"(?m)^Maximum ngspice program size = +([0-9.]+) MB", log)
    if not seconds or not size:
        raise MeasureError("the run log lacks ngspice's rusage lines")
    return {"bank_run_s": float(seconds[1]), "bank_memory_mb": float(size[1])}


# post scripts

def run_environment():
    """Folder and supply of the run, from signoff's environment."""
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("SIGNOFF_VDD is not set")
    return Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ["SIGNOFF_VDD"])


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_post(main):
    """Runs a post script's main, so that a missing or unreadable input fails the run with status 1."""
    try:
        main()
    except (MeasureError, raw.RawError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    folder, vdd = run_environment()
    waves = Waves(raw.read(folder / "bank.raw"))
    figures = measure(waves, vdd, cases.table(), cases.keys())
    figures |= run_cost((folder / "run.log").read_text(errors="replace"))
    print_figures(figures)


if __name__ == "__main__":
    run_post(main)
