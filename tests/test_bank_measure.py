import re

import numpy as np
import pytest

from tcam import bank_measure as bm
from tcam import raw

VDD = 1.8
PERIOD = 10e-9
STEP = 50e-12
EDGE = 100e-12


def ramp_waves(values, times):
    return bm.Waves({"time": np.array(times, dtype=float), "v(a)": np.array(values, dtype=float)})


def test_crossing_of_a_rising_ramp():
    waves = ramp_waves([0, 0, 1.8, 1.8], [0, 1e-9, 2e-9, 3e-9])
    assert waves.crossings("v(a)", 0.9, True) == pytest.approx([1.5e-9])
    assert len(waves.crossings("v(a)", 0.9, False)) == 0


def test_crossing_of_a_falling_ramp():
    waves = ramp_waves([1.8, 1.8, 0, 0], [0, 1e-9, 3e-9, 4e-9])
    assert waves.crossings("v(a)", 0.45, False) == pytest.approx([2.5e-9])
    assert len(waves.crossings("v(a)", 0.45, True)) == 0


def test_integral_of_a_constant():
    waves = ramp_waves([2e-3] * 3, [0, 5e-9, 10e-9])
    assert waves.integral("v(a)", 2e-9, 6e-9) == pytest.approx(8e-12)


def test_longest_run_in_both_orders():
    assert bm.longest_run([True, True, True, False, True, False, False, False]) == (0, 2)
    assert bm.longest_run([True, False, True, True, True, False, False, False]) == (2, 4)
    assert bm.longest_run([False] * 3 + [True] * 5) == (3, 7)
    assert bm.longest_run([False] * 8) is None


class Bank:
    """An ideal bank's waveforms, cycle by cycle, for the measurement to read."""

    def __init__(self, table, keys, window=(2, 5), trimmed=None):
        self.table, self.keys = table, keys
        self.ops = [("write", bm.ROWS), ("idle", None)]
        self.ops += [("search", code) for code in range(8)]
        self.ops += [("search", key) for key in keys]
        self.ops += [("read", row) for row in range(bm.TABLE_ROWS)]
        self.ops += [("idle", None)]
        self.window = window
        self.trimmed = (window[0] + window[1]) // 2 if trimmed is None else trimmed
        self.time = np.arange(0, (len(self.ops) + 0.5) * PERIOD, STEP)
        self.vectors = {"time": self.time}
        self.flag_delay = {}
        self.flag_level = {}
        self.flag_hold = {}
        self.read_level = {}
        self.read_hold = {}
        self.fail = False
        self.gap = 0.4e-9
        self.read_delay = 2.0e-9
        self.droop = 0.05
        self.currents = {group: (index + 1) * 1e-3 for index, group in enumerate(bm.GROUPS)}
        self.pre_delay = {}
        self.line_delay = {}
        self.wl_fall = {}
        # T holds no data before its write, and in cycle 1 its miss comes too late for eval2
        self.miss_delay = {0: None, 1: 4.85e-9}
        self.stage_delay = {}

    def rise(self, cycle):
        return cycle * PERIOD + PERIOD / 2

    def fall(self, cycle):
        return cycle * PERIOD + PERIOD

    def level(self, name, edges):
        """Piecewise-linear vector from (time, value) steps with EDGE ramps."""
        current = 0.0
        points = [(0.0, 0.0)]
        for when, value in sorted(edges):
            points += [(when, current), (when + EDGE, value)]
            current = value
        points.append((self.time[-1] + 1, current))
        times, levels = zip(*points)
        self.vectors[name] = np.interp(self.time, times, levels)

    def pulse(self, name, pulses):
        """Vector high from each (rise, fall) pair, low otherwise."""
        self.level(name, [edge for up, down in pulses for edge in ((up, VDD), (down, 0.0))])

    def build(self):
        ready_cycle = 2 + 8
        cycles = range(len(self.ops))
        self.pulse("v(clk)", [(self.rise(c), self.fall(c)) for c in cycles])
        self.pulse("v(xbank.eval)", [(self.rise(c) + 0.3e-9, self.fall(c) + 0.1e-9) for c in cycles])
        pre = [(0, VDD)] + [(self.fall(c) + 0.3e-9 + self.gap, VDD) for c in cycles]
        falls = {c: self.pre_delay.get(c, 0.0) for c in cycles}
        pre += [(self.rise(c) + delay, 0.0) for c, delay in falls.items() if delay is not None]
        self.level("v(xbank.pre)", pre)
        self.pulse("v(xbank.sl_far)", [(self.rise(c) + 0.5e-9, self.fall(c) + 0.2e-9) for c in cycles])
        self.pulse("v(xbank.wl_far)", [(self.rise(c) + 0.5e-9, self.fall(c) + 0.2e-9) for c in cycles])

        # timing segment and stage timer
        miss, stage = [], [(0, VDD)]
        for c in cycles:
            delay = self.miss_delay.get(c, 1.5e-9)
            if delay is None:
                continue
            miss += [(self.rise(c) + delay, VDD), (self.fall(c) + 0.5e-9, 0.0)]
            start = self.rise(c) + delay + self.stage_delay.get(c, 0.3e-9)
            if start < self.fall(c) + 0.1e-9:
                stage += [(start, 0.0), (self.fall(c) + 0.1e-9, VDD)]
        self.level("v(xbank.t_miss)", miss)
        self.level("v(xbank.eval2_n)", stage)

        inputs = {name: [] for name in [*(f"key{k}" for k in range(16)), *(f"care{k}" for k in range(16)),
                                        "we", "access", *(f"wl_in{r}" for r in range(bm.WORD_LINES)),
                                        "code0", "code1", "code2", "ready", "fail"]}
        flags = {r: [] for r in range(18)}
        reads = {f"rd_{side}{k}": [] for side in "zo" for k in range(16)}
        lines = {f"{line}{k}": [] for line in ("sl", "slb") for k in range(16)}
        word_lines = {r: [] for r in range(bm.WORD_LINES)}
        for cycle, (kind, what) in enumerate(self.ops):
            launch = self.rise(cycle) - PERIOD / 2 + 0.2e-9
            code = what if (kind == "search" and isinstance(what, int)) else self.trimmed if cycle >= ready_cycle else 0
            values = {name: 0.0 for name in inputs}
            for bit in range(3):
                values[f"code{bit}"] = VDD * ((code >> bit) & 1)
            values["ready"] = VDD * (cycle >= ready_cycle)
            values["fail"] = VDD * self.fail
            if kind == "search":
                key = "1" * 16 if isinstance(what, int) else what
                for k, trit in enumerate(key):
                    values[f"care{k}"] = 0.0 if trit == "X" else VDD
                    values[f"key{k}"] = VDD if trit == "1" else 0.0
                    if trit != "X":
                        up = self.rise(cycle) + self.line_delay.get(cycle, 0.6e-9)
                        lines[f"{'sl' if trit == '1' else 'slb'}{k}"].append((up, self.fall(cycle) + 0.2e-9))
            if kind in ("read", "write"):
                values["access"] = VDD
                values["we"] = VDD * (kind == "write")
                values[f"wl_in{what}"] = VDD
                down = self.fall(cycle) + self.wl_fall.get(cycle, 0.2e-9)
                word_lines[what].append((self.rise(cycle) + 0.5e-9, down))
            for name, value in values.items():
                inputs[name].append((launch, value))

            for row in range(18):
                if kind != "search":
                    hit = True
                elif isinstance(what, int):
                    hit = row != 17 or not (self.window[0] <= what <= self.window[1])
                    hit = hit if row >= 16 else True
                else:
                    word = self.table[row] if row < 16 else "X" * 16
                    hit = bm.cases.matches(word, what)
                start = self.rise(cycle) + 0.3e-9
                delay = self.flag_delay.get((cycle, row), 1.0e-9)
                value = self.flag_level.get((cycle, row), VDD * hit)
                flags[row] += [(start + delay, value), (self.fall(cycle) + self.flag_hold.get(cycle, 1e-9), VDD)]
            for side in "zo":
                for k in range(16):
                    bit = 0.0
                    if kind == "read":
                        trit = self.table[what][k]
                        bit = VDD * ((trit == "0") if side == "z" else (trit == "1"))
                        bit = self.read_level.get((cycle, f"rd_{side}{k}"), bit)
                    reads[f"rd_{side}{k}"] += [(self.rise(cycle) + self.read_delay, bit),
                                               (self.fall(cycle) + self.read_hold.get(cycle, 1e-9), 0.0)]

        for name, edges in inputs.items():
            self.level(f"v({name})", edges)
        for row, edges in flags.items():
            self.level(f"v(match{row})", [(0, VDD)] + edges)
        for name, edges in reads.items():
            self.level(f"v({name})", edges)
        for name, pulses in lines.items():
            self.pulse(f"v(xbank.{name})", pulses)
        for row, pulses in word_lines.items():
            self.pulse(f"v(xbank.wl{row})", pulses)
        for k in range(16):
            for line in ("blz", "blz_n", "blo", "blo_n"):
                self.vectors[f"v(xbank.{line}{k})"] = np.full_like(self.time, VDD)
        for r in range(18):
            for s in range(4):
                ml = np.full_like(self.time, VDD)
                for cycle in cycles:
                    inside = (self.time > self.rise(cycle) + 1e-9) & (self.time < self.fall(cycle))
                    ml[inside] = VDD - self.droop
                self.vectors[f"v(xbank.xarray.xrow{r}.xseg{s}.ml)"] = ml
        for group, current in self.currents.items():
            self.vectors[f"i(vdd_{group})"] = np.full_like(self.time, -current)
        return bm.Waves(self.vectors)


TABLE = ["0101" * 4, "1X1X" * 4] + ["X" * 16] * 14
KEYS = ["0101" * 4, "1111" * 4]


def test_ideal_bank():
    figures = bm.measure(Bank(TABLE, KEYS).build(), VDD, TABLE, KEYS)
    assert figures["flags_correct"] == 32
    assert figures["words_correct"] == 16
    assert (figures["window_low"], figures["window_high"], figures["code_trimmed"]) == (2, 5, 3)
    assert figures["search_time_ns"] == pytest.approx(1.0, abs=0.06)
    assert figures["droop_mv"] == pytest.approx(50, abs=1)
    assert figures["read_margin_ns"] == pytest.approx(3.0, abs=0.06)
    assert figures["falling_gap_ns"] == pytest.approx(0.42, abs=0.02)
    assert figures["rising_gap_ns"] == pytest.approx(0.42, abs=0.005)
    assert figures["stage_margin_ns"] == pytest.approx(0.3, abs=0.005)
    assert figures["bitline_low_mv"] == pytest.approx(1800)
    assert figures["flag_valid_ns"] == pytest.approx(1.3, abs=0.01)
    assert figures["read_valid_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["output_hold_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["cycles"] == 28


def test_energy_of_each_group():
    figures = bm.measure(Bank(TABLE, KEYS).build(), VDD, TABLE, KEYS)
    groups = ("phase", "sl", "ml", "ws", "stage", "cell", "periph")
    assert [name for name in figures if name.startswith("energy_") and name.endswith("_pj")] == \
        [f"energy_{group}_pj" for group in groups]
    for index, group in enumerate(groups):
        assert figures[f"energy_{group}_pj"] == pytest.approx((index + 1) * 1e-3 * VDD * PERIOD * 1e12, rel=0.01)
    assert figures["energy_fj_per_bit"] == pytest.approx(28e-3 * VDD * PERIOD / 256 * 1e15, rel=0.01)


def test_wrong_flag_is_counted():
    bank = Bank(TABLE, KEYS)
    bank.flag_delay[(11, 0)] = 6e-9
    assert bm.measure(bank.build(), VDD, TABLE, KEYS)["flags_correct"] == 31


# row 0 matches the first key and row 1 misses it
@pytest.mark.parametrize("row, level, correct", [(1, 0.45, 31), (1, 0.21, 31), (1, 0.19, 32),
                                                 (0, 0.7, 31), (0, 0.79, 31), (0, 0.81, 32)])
def test_flag_level_within_a_fifth_of_the_rail(row, level, correct):
    bank = Bank(TABLE, KEYS)
    bank.flag_level[(10, row)] = level * VDD
    assert bm.measure(bank.build(), VDD, TABLE, KEYS)["flags_correct"] == correct


# the read of row 0 (0101...) is cycle 12, so rd_z0 is high and rd_o0 low
@pytest.mark.parametrize("bit, level, correct", [("rd_z0", 0.7, 15), ("rd_z0", 0.85, 16),
                                                 ("rd_o0", 0.3, 15), ("rd_o0", 0.15, 16)])
def test_read_bit_level_within_a_fifth_of_the_rail(bit, level, correct):
    bank = Bank(TABLE, KEYS)
    bank.read_level[(12, bit)] = level * VDD
    assert bm.measure(bank.build(), VDD, TABLE, KEYS)["words_correct"] == correct


@pytest.mark.parametrize("slow", [(10, 1), (11, 0)])
def test_slowest_flag_in_either_search(slow):
    bank = Bank(TABLE, KEYS)
    bank.flag_delay[slow] = 2.5e-9
    assert bm.measure(bank.build(), VDD, TABLE, KEYS)["search_time_ns"] == pytest.approx(2.5, abs=0.06)


@pytest.mark.parametrize("slow", [(10, 1), (11, 0)])
def test_latest_flag_settling_in_either_search(slow):
    bank = Bank(TABLE, KEYS)
    bank.flag_delay[slow] = 3.2e-9
    assert bm.measure(bank.build(), VDD, TABLE, KEYS)["flag_valid_ns"] == pytest.approx(3.5, abs=0.01)


def test_flag_settling_ignores_calibration():
    bank = Bank(TABLE, KEYS)
    bank.flag_delay[(5, 17)] = 4.2e-9
    assert bm.measure(bank.build(), VDD, TABLE, KEYS)["flag_valid_ns"] == pytest.approx(1.3, abs=0.01)


@pytest.mark.parametrize("cycles", [(10, 12), (12, 10)])
def test_earliest_return_after_the_falling_edge(cycles):
    bank = Bank(TABLE, KEYS)
    early, late = cycles
    for cycle, hold in ((early, 0.4e-9), (late, 0.7e-9)):
        if cycle < 12:
            bank.flag_hold[cycle] = hold
        else:
            bank.read_hold[cycle] = hold
    assert bm.measure(bank.build(), VDD, TABLE, KEYS)["output_hold_ns"] == pytest.approx(0.4, abs=0.01)


def test_read_settling_counts_from_the_rising_edge():
    bank = Bank(TABLE, KEYS)
    bank.read_delay = 2.6e-9
    figures = bm.measure(bank.build(), VDD, TABLE, KEYS)
    assert figures["read_valid_ns"] == pytest.approx(2.6, abs=0.01)
    assert figures["read_margin_ns"] == pytest.approx(2.4, abs=0.06)


def test_logic_code_off_the_window_fails():
    with pytest.raises(bm.MeasureError, match="middle"):
        bm.measure(Bank(TABLE, KEYS, trimmed=4).build(), VDD, TABLE, KEYS)


def test_raised_fail_fails():
    bank = Bank(TABLE, KEYS)
    bank.fail = True
    with pytest.raises(bm.MeasureError, match="fail"):
        bm.measure(bank.build(), VDD, TABLE, KEYS)


def test_negative_gap_is_reported():
    bank = Bank(TABLE, KEYS)
    bank.gap = -0.2e-9
    assert bm.measure(bank.build(), VDD, TABLE, KEYS)["falling_gap_ns"] == pytest.approx(-0.18, abs=0.02)


def test_timing_row_write_is_decoded_and_its_word_line_gated():
    bank = Bank(TABLE, KEYS)
    bank.wl_fall[0] = 0.6e-9
    waves = bank.build()
    first = bm.cycles(waves, VDD)[0]
    assert (first.kind, first.wl_rows) == ("write", (18,))
    assert bm.measure(waves, VDD, TABLE, KEYS)["falling_gap_ns"] == pytest.approx(0.02, abs=0.005)


@pytest.mark.parametrize("delays", [(0.2e-9, 0.3e-9), (0.3e-9, 0.2e-9)])
def test_smallest_rising_gap_in_either_search(delays):
    bank = Bank(TABLE, KEYS)
    bank.line_delay = {10: delays[0], 11: delays[1]}
    assert bm.measure(bank.build(), VDD, TABLE, KEYS)["rising_gap_ns"] == pytest.approx(0.12, abs=0.005)


def test_line_ahead_of_pre_gives_a_negative_rising_gap():
    bank = Bank(TABLE, KEYS)
    bank.pre_delay[11] = 0.7e-9
    assert bm.measure(bank.build(), VDD, TABLE, KEYS)["rising_gap_ns"] == pytest.approx(-0.28, abs=0.005)


def test_search_line_without_pre_falling_fails():
    bank = Bank(TABLE, KEYS)
    bank.pre_delay[11] = None
    waves = bank.build()
    with pytest.raises(bm.MeasureError, match="pre did not fall"):
        bm.rising_gap(waves, bm.cycles(waves, VDD), VDD)


def test_no_rising_search_line_fails():
    waves = Bank(TABLE, KEYS).build()
    for line in bm.SEARCH_LINES:
        waves.vectors[f"v({line})"] = np.zeros_like(waves.time)
    with pytest.raises(bm.MeasureError, match="no search line rose"):
        bm.rising_gap(waves, bm.cycles(waves, VDD), VDD)


def test_search_line_up_before_the_rising_edge_fails():
    waves = Bank(TABLE, KEYS).build()
    waves.vectors["v(xbank.sl_far)"] = np.full_like(waves.time, VDD)
    with pytest.raises(bm.MeasureError, match="sl_far was above"):
        bm.rising_gap(waves, bm.cycles(waves, VDD), VDD)


@pytest.mark.parametrize("margins", [(0.25e-9, 0.4e-9), (0.4e-9, 0.25e-9)])
def test_smallest_stage_margin_in_either_search(margins):
    bank = Bank(TABLE, KEYS)
    bank.stage_delay = {10: margins[0], 11: margins[1]}
    assert bm.measure(bank.build(), VDD, TABLE, KEYS)["stage_margin_ns"] == pytest.approx(0.25, abs=0.005)


def test_eval2_ahead_of_the_miss_gives_a_negative_margin():
    bank = Bank(TABLE, KEYS)
    bank.stage_delay[11] = -0.2e-9
    assert bm.measure(bank.build(), VDD, TABLE, KEYS)["stage_margin_ns"] == pytest.approx(-0.2, abs=0.005)


@pytest.mark.parametrize("change, message", [("miss", "t_miss did not rise"), ("stage", "eval2_n did not fall")])
def test_search_without_a_stage_edge_fails(change, message):
    bank = Bank(TABLE, KEYS)
    if change == "miss":
        bank.miss_delay[11] = None
    else:
        bank.stage_delay[11] = 4e-9
    with pytest.raises(bm.MeasureError, match=message):
        bm.measure(bank.build(), VDD, TABLE, KEYS)


def test_garbled_timing_miss_fails():
    waves = Bank(TABLE, KEYS).build()
    waves.vectors["v(xbank.t_miss)"] = np.full_like(waves.time, np.nan)
    with pytest.raises(bm.MeasureError, match="t_miss"):
        bm.measure(waves, VDD, TABLE, KEYS)


@pytest.mark.parametrize("name", ["v(match3)", "v(wl_in18)", "v(xbank.wl18)", "v(xbank.slb15)", "v(xbank.t_miss)",
                                  "v(xbank.eval2_n)", "i(vdd_stage)"])
def test_missing_vector_fails(name):
    waves = Bank(TABLE, KEYS).build()
    del waves.vectors[name]
    with pytest.raises(bm.MeasureError, match=re.escape(name)):
        bm.measure(waves, VDD, TABLE, KEYS)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "bank.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\nBinary:\n" + b"\0" * 8)
    with pytest.raises(raw.RawError):
        raw.read(path)
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "none.raw")


def test_run_cost_from_the_log():
    log = "Total analysis time (seconds) = 812.5\n\nMaximum ngspice program size =   5120.250 MB.\n"
    assert bm.run_cost(log) == {"bank_run_s": 812.5, "bank_memory_mb": 5120.25}
    with pytest.raises(bm.MeasureError):
        bm.run_cost("Total analysis time (seconds) = 812.5\n")
