import pytest

from tcam import cases

WIDTH = cases.WIDTH
FULL = (1 << WIDTH) - 1


def flipped(word, k):
    return word[:k] + ("1" if word[k] == "0" else "0") + word[k + 1:]


def mismatch_count(word, key):
    return bin(cases.mismatches(word, key)).count("1")


def matching_rows(key):
    return [row for row, word in enumerate(cases.table()) if cases.matches(word, key)]


def fully_cared(trits):
    return "X" not in trits


# ternary rule

@pytest.mark.parametrize("word, key, expected", [
    ("0101" * 4, "0101" * 4, True),
    ("0101" * 4, "1101" + "0101" * 3, False),
    ("0101" * 4, "0101" * 3 + "0100", False),
    ("X101" * 4, "1101" * 4, True),
    ("X101" * 4, "1100" + "1101" * 3, False),
    ("0101" * 4, "X101" + "0101" * 3, True),
    ("0101" * 4, "1XXX" + "0101" * 3, False),
    ("X" * WIDTH, "1" * WIDTH, True),
    ("0" * WIDTH, "1" * WIDTH, False),
    ("1" * WIDTH, "0" * WIDTH, False),
    ("1" * WIDTH, "X" * WIDTH, True),
])
def test_rule_known_answers(word, key, expected):
    assert cases.matches(word, key) is expected


def test_rule_is_bitwise():
    assert cases.mismatches("0" * WIDTH, "1" * WIDTH) == FULL
    assert cases.mismatches("0" * WIDTH, "1" + "0" * (WIDTH - 1)) == 1
    assert cases.mismatches("0" * WIDTH, "0" * (WIDTH - 1) + "1") == 1 << (WIDTH - 1)
    assert cases.mismatches("X" + "0" * (WIDTH - 1), "1" * WIDTH) == FULL - 1


def test_parse_orders_trits_from_bit_0():
    assert cases.parse("1" + "0" * (WIDTH - 1)) == (1, FULL)
    assert cases.parse("X" * (WIDTH - 1) + "1") == (1 << (WIDTH - 1), 1 << (WIDTH - 1))


@pytest.mark.parametrize("bad", ["", "0" * (WIDTH - 1), "0" * (WIDTH + 1), "2" + "0" * (WIDTH - 1), "x" * WIDTH])
def test_parse_rejects_garbled_words(bad):
    with pytest.raises(ValueError):
        cases.parse(bad)


def test_flags_count_rows():
    words = ("0" * WIDTH, "X" * WIDTH, "1" * WIDTH)
    assert cases.flags("0" * WIDTH, words) == 0b011
    assert cases.flags("1" * WIDTH, words) == 0b110


# table

def test_table_shape():
    table = cases.table()
    assert len(table) == 16
    assert len(set(table)) == 16
    for word in table[:8]:
        assert fully_cared(word)
    for word in table[8:]:
        assert word.count("X") == 8


def test_table_has_x_in_whole_segments_and_scattered():
    def x_segments(word):
        return [s for s in range(4) if word[4 * s:4 * s + 4] == "XXXX"]

    whole = [word for word in cases.table()[8:] if len(x_segments(word)) == 2]
    scattered = [word for word in cases.table()[8:] if not x_segments(word)]
    assert len(whole) >= 2
    assert len(scattered) >= 2
    assert {s for word in whole for s in x_segments(word)} == {0, 1, 2, 3}


# keys

def test_key_count_and_every_key_searches():
    keys = cases.keys()
    assert len(keys) == 32
    for key in keys:
        cases.parse(key)
        assert key != "X" * WIDTH


def test_exact_matches():
    exact = [key for key in cases.keys() if fully_cared(key) and key in cases.table()]
    assert len(exact) >= 2


def test_matches_through_x():
    through = []
    for key in cases.keys():
        for word in cases.table():
            if "X" in word and cases.matches(word, key):
                zeros, ones = word.replace("X", "0"), word.replace("X", "1")
                if not cases.matches(zeros, key) and not cases.matches(ones, key):
                    through.append(key)
    assert len(set(through)) >= 2


def test_one_bit_mismatch_at_every_bit_and_segment():
    covered = set()
    for key in cases.keys():
        if not fully_cared(key) or matching_rows(key):
            continue
        for word in cases.table():
            missed = cases.mismatches(word, key)
            if bin(missed).count("1") == 1:
                covered.add(missed.bit_length() - 1)
    assert covered == set(range(WIDTH))
    assert {bit // cases.SEGMENT for bit in covered} == {0, 1, 2, 3}


def test_multi_bit_mismatches():
    multi = [key for key in cases.keys()
             if min(mismatch_count(word, key) for word in cases.table()) >= 2]
    assert len(multi) >= 2
    assert any(min(mismatch_count(word, key) for word in cases.table()) >= 4 for key in multi)


def test_keys_matching_no_word_and_several():
    counts = [len(matching_rows(key)) for key in cases.keys()]
    assert counts.count(0) >= 4
    assert sum(1 for count in counts if count >= 2) >= 2


def test_keys_with_care_zero_columns():
    partial = [key for key in cases.keys() if not fully_cared(key)]
    assert partial
    assert any(matching_rows(key) for key in partial)


def test_every_row_matches_and_misses():
    for row, word in enumerate(cases.table()):
        hits = [cases.matches(word, key) for key in cases.keys()]
        assert any(hits), f"row {row} never matches"
        assert not all(hits), f"row {row} always matches"


# files

def test_committed_files_are_current():
    for name, text in cases.render().items():
        assert (cases.FOLDER / name).read_text() == text, f"tests/cases/{name} is stale, run python3 -m tcam.cases"


def test_files_read_back(tmp_path):
    cases.write(tmp_path)
    assert cases.read_words(tmp_path / "table.mem") == cases.table()
    assert cases.read_words(tmp_path / "keys.mem") == cases.keys()
    assert cases.read_numbers(tmp_path / "flags.mem", 16) == [cases.flags(key) for key in cases.keys()]


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "table.mem"
    path.write_text("0101_1111\n")
    with pytest.raises(ValueError):
        cases.read_words(path)
    path.write_text("1" * 16 + "_" + "0" * 16 + "\n")
    with pytest.raises(ValueError):
        cases.read_words(path)
    with pytest.raises(OSError):
        cases.read_words(tmp_path / "missing.mem")
