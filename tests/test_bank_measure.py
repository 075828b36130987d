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
        self.ops = [("idle", None)] * 2
        self.ops += [("search", code) for code in range(8)]
        self.ops += [("search", key) for key in keys]
        self.ops += [("read", row) for row in range(bm.TABLE_ROWS)]
        self.ops += [("idle", None)]
        self.window = window
        self.trimmed = (window[0] + window[1]) // 2 if trimmed is None else trimmed
        self.time = np.arange(0, (len(self.ops) + 0.5) * PERIOD, STEP)
        self.vectors = {"time": self.time}
        self.flag_delay = {}
        self.fail = False
        self.gap = 0.4e-9
        self.read_delay = 2.0e-9
        self.droop = 0.05
        self.current = 1e-3

    def rise(self, cycle):
        return cycle * PERIOD + PERIOD / 2

    def fall(self, cycle):
        return cycle * PERIOD + PERIOD

    def level(self, name, edges):
        """Piecewise-linear vector from (time, value) steps with EDGE ramps."""
        values = np.zeros_like(self.time)
        current = 0.0
        points = [(0.0, 0.0)]
        for when, value in sorted(edges):
            points += [(when, current), (when + EDGE, value)]
            current = value
        points.append((self.time[-1] + 1, current))
        times, levels = zip(*points)
        values = np.interp(self.time, times, levels)
        self.vectors[name] = values

    def build(self):
        ready_cycle = 2 + 8
        clk = []
        for cycle in range(len(self.ops)):
            clk += [(self.rise(cycle), VDD), (self.fall(cycle), 0.0)]
        self.level("v(clk)", clk)
        self.level("v(xbank.eval)", [(self.rise(c) + 0.3e-9, VDD) for c in range(len(self.ops))]
                   + [(self.fall(c) + 0.1e-9, 0.0) for c in range(len(self.ops))])
        self.level("v(xbank.pre)", [(self.rise(c) - 0.0, 0.0) for c in range(len(self.ops))]
                   + [(self.fall(c) + 0.3e-9 + self.gap, VDD) for c in range(len(self.ops))])
        for name in ("sl_far", "wl_far"):
            self.level(f"v(xbank.{name})", [(self.rise(c) + 0.5e-9, VDD) for c in range(len(self.ops))]
                       + [(self.fall(c) + 0.2e-9, 0.0) for c in range(len(self.ops))])

        inputs = {name: [] for name in [*(f"key{k}" for k in range(16)), *(f"care{k}" for k in range(16)),
                                        "we", "access", *(f"wl_in{r}" for r in range(18)),
                                        "code0", "code1", "code2", "ready", "fail"]}
        flags = {r: [] for r in range(18)}
        reads = {f"rd_{side}{k}": [] for side in "zo" for k in range(16)}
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
            if kind == "read":
                values["access"] = VDD
                values[f"wl_in{what}"] = VDD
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
                flags[row] += [(start + delay, VDD * hit), (self.fall(cycle) + 1e-9, VDD)]
            for side in "zo":
                for k in range(16):
                    bit = 0.0
                    if kind == "read":
                        trit = self.table[what][k]
                        bit = VDD * ((trit == "0") if side == "z" else (trit == "1"))
                    reads[f"rd_{side}{k}"] += [(self.rise(cycle) + self.read_delay, bit), (self.fall(cycle) + 1e-9, 0.0)]

        for name, edges in inputs.items():
            self.level(f"v({name})", edges)
        for row, edges in flags.items():
            self.level(f"v(match{row})", [(0, VDD)] + edges)
        for name, edges in reads.items():
            self.level(f"v({name})", edges)
        for k in range(16):
            for line in ("sl", "slb", "blz", "blz_n", "blo", "blo_n"):
                self.vectors[f"v(xbank.{line}{k})"] = np.full_like(self.time, VDD if line.startswith("bl") else 0.0)
        for r in range(18):
            self.vectors[f"v(xbank.wl{r})"] = np.zeros_like(self.time)
            for s in range(4):
                ml = np.full_like(self.time, VDD)
                for cycle in range(len(self.ops)):
                    inside = (self.time > self.rise(cycle) + 1e-9) & (self.time < self.fall(cycle))
                    ml[inside] = VDD - self.droop
                self.vectors[f"v(xbank.xarray.xrow{r}.xseg{s}.ml)"] = ml
        for group in bm.GROUPS:
            self.vectors[f"i(vdd_{group})"] = np.full_like(self.time, -self.current)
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
    energy = 1e-3 * VDD * PERIOD * 6
    assert figures["energy_fj_per_bit"] == pytest.approx(energy / 256 * 1e15, rel=0.01)
    assert figures["energy_sl_pj"] == pytest.approx(energy / 6 * 1e12, rel=0.01)


def test_wrong_flag_is_counted():
    bank = Bank(TABLE, KEYS)
    bank.flag_delay[(11, 0)] = 6e-9
    assert bm.measure(bank.build(), VDD, TABLE, KEYS)["flags_correct"] == 31


@pytest.mark.parametrize("slow", [(10, 1), (11, 0)])
def test_slowest_flag_in_either_search(slow):
    bank = Bank(TABLE, KEYS)
    bank.flag_delay[slow] = 2.5e-9
    assert bm.measure(bank.build(), VDD, TABLE, KEYS)["search_time_ns"] == pytest.approx(2.5, abs=0.06)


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


def test_missing_vector_fails():
    waves = Bank(TABLE, KEYS).build()
    del waves.vectors["v(match3)"]
    with pytest.raises(bm.MeasureError, match="match3"):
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
