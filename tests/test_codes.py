from pathlib import Path

import pytest

import gen_codes

root = Path(__file__).resolve().parent.parent


def table(tmp_path, text):
    path = tmp_path / "codes.csv"
    path.write_text(text)
    return path


def test_codes_by_corner(tmp_path):
    path = table(tmp_path, "corner,tc,r1\ntt,17,18\nslow_cold,15,6\nfast_hot,19,26\n")
    assert gen_codes.codes_of("slow_cold", path) == (15, 6)
    assert gen_codes.codes_of("fast_hot", path) == (19, 26)


def test_missing_corner_fails(tmp_path):
    path = table(tmp_path, "corner,tc,r1\ntt,17,18\n")
    with pytest.raises(gen_codes.CodeError, match="no codes for corner ff_hot"):
        gen_codes.codes_of("ff_hot", path)


@pytest.mark.parametrize("text", [
    "corner,tc,r1\ntt,17\n",
    "corner,tc,r1\ntt,seventeen,18\n",
    "corner,tc,r1\ntt,32,18\n",
    "corner,tc,r1\ntt,17,18\ntt,17,19\n",
    "corner,tc\ntt,17\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(gen_codes.CodeError):
        gen_codes.read_codes(table(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(gen_codes.CodeError):
        gen_codes.read_codes(tmp_path / "none.csv")


def test_deck_defaults_tell_the_corners_by_supply():
    text = gen_codes.deck_defaults({"tt": (17, 18), "slow_cold": (15, 6), "fast_hot": (19, 26)})
    assert ".param trimmed_tc = {vdd < 1.7 ? 15 : (vdd > 1.9 ? 19 : 17)}" in text
    assert ".param trimmed_r1 = {vdd < 1.7 ? 6 : (vdd > 1.9 ? 26 : 18)}" in text


def test_crossing_without_codes_fails():
    with pytest.raises(gen_codes.CodeError, match="no codes for"):
        gen_codes.crossing_corners({"tt": (17, 18)})


def test_committed_files_are_the_generators():
    codes = gen_codes.read_codes()
    assert (root / "bench" / "codes.sp").read_text() == gen_codes.deck_defaults(codes)
    assert (root / "signoff" / "krestel_crossings.corners.toml").read_text() == gen_codes.crossing_corners(codes)


def test_written_table_reads_back(tmp_path):
    path = tmp_path / "codes.csv"
    gen_codes.write_table({"tt": (17, 18), "slow_cold": (15, 6)}, path)
    assert path.read_text().startswith("# written by bench/gen_codes.py model")
    assert gen_codes.read_codes(path) == {"tt": (17, 18), "slow_cold": (15, 6)}


def test_printed_codes():
    log = "tc_code = 15\nr1_code = 6\nclamped = 0\n"
    assert gen_codes.printed_codes(log, "log") == (15, 6)
    assert gen_codes.printed_codes("r1_code = 6\ntc_code = 15\n", "log") == (15, 6)


@pytest.mark.parametrize("log", [
    "",
    "tc_code = 15\n",
    "tc_code = 15\nr1_code = 6\ntc_code = 16\n",
    "tc_code = 15\nr1_code = 32\n",
    "tc_code = fifteen\nr1_code = 6\n",
    "error: ngspice failed\n",
])
def test_printed_codes_refuses_a_bad_log(log):
    with pytest.raises(gen_codes.CodeError):
        gen_codes.printed_codes(log, "log")
