# ----------------------------------------------------------------------
# test_ngspice.py
# one-thread ngspice runs and the readers of its output
# ----------------------------------------------------------------------

import pytest

from transistorgrid import ngspice

PRINTED  = "Circuit: divider\n\nNo. of Data Rows : 1\nv(a) = 1.000000e+00\ni(v1) = -1.0e-03\n"
RAW      = "RAW vdd 3.3\nRAW vbp 1.75\nsome other line\n"
WRDATA   = "time v(a) v(b)\n0.0 0.0 1.0\n1e-9 0.5 1.5\n2e-9 1.0 2.0\n"
DIVIDER  = "divider\nV1 in 0 3\nR1 in a 2k\nR2 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"


# ---- numbers ---------------------------------------------------------

@pytest.mark.parametrize("word, value", [("1.5u", 1.5e-6), ("2meg", 2e6), ("3k", 3e3),
                                         ("1e-3", 1e-3), ("4.7MEG", 4.7e6), ("10fF", 10e-15),
                                         ("-2.5", -2.5)])
def test_numbers_with_suffixes(word, value):
    assert ngspice.number(word) == pytest.approx(value)


@pytest.mark.parametrize("word, message", [("1.2.3", "not a number"), ("k3", "not a number"),
                                           ("nan", "not a number"), ("inf", "not a number"),
                                           ("1e999", "not a finite number")])
def test_refused_numbers(word, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.number(word)


# ---- printed values --------------------------------------------------

def test_printed_values_read():
    assert ngspice.values(PRINTED, ["v(a)", "i(v1)"]) == {"v(a)": 1.0, "i(v1)": -1e-3}


def test_raw_values_read():
    assert ngspice.values(RAW, ["vdd", "vbp"], raw=True) == {"vdd": 3.3, "vbp": 1.75}


def test_unwanted_names_passed_over():
    assert ngspice.values(PRINTED + "v(b) = abc\n", ["v(a)"]) == {"v(a)": 1.0}


def test_name_printed_twice_fails():
    with pytest.raises(ngspice.NgspiceError, match="run.log line 6: v\\(a\\) printed twice"):
        ngspice.values(PRINTED + "v(a) = 2.0\n", ["v(a)"], where="run.log")


def test_missing_name_is_named():
    with pytest.raises(ngspice.NgspiceError, match="run.log holds no value for v\\(b\\)"):
        ngspice.values(PRINTED, ["v(a)", "v(b)"], where="run.log")


@pytest.mark.parametrize("word, message", [("1.0x", "not a number"), ("nan", "not a finite number")])
def test_garbled_value_fails(word, message):
    with pytest.raises(ngspice.NgspiceError, match=f"line 2: vdd: '{word}' is {message}"):
        ngspice.values(f"RAW vbp 1.75\nRAW vdd {word}\n", ["vdd", "vbp"], raw=True)


def test_raw_line_of_three_words_only():
    with pytest.raises(ngspice.NgspiceError, match="expected 'RAW name value'"):
        ngspice.values("RAW vdd 3.3 V\n", ["vdd"], raw=True)


def test_wrong_form_gives_missing():
    with pytest.raises(ngspice.NgspiceError, match="no value for vdd, vbp"):
        ngspice.values(RAW, ["vdd", "vbp"])
    with pytest.raises(ngspice.NgspiceError, match="no value for v\\(a\\)"):
        ngspice.values(PRINTED, ["v(a)"], raw=True)


# ---- wrdata tables ---------------------------------------------------

def test_table_read():
    columns = ngspice.table(WRDATA, ["v(b)"])
    assert list(columns) == ["time", "v(b)"]
    assert columns["time"] == [0.0, 1e-9, 2e-9]
    assert columns["v(b)"] == [1.0, 1.5, 2.0]


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 1\n", "run.txt has no column v\\(b\\)"),
    (WRDATA.replace("1e-9 0.5 1.5", "1e-9 0.5"), "run.txt line 3: 2 values under 3 columns"),
    ("", "run.txt is empty"),
    ("\n\n", "run.txt is empty"),
    ("time v(a) v(b)\n", "run.txt holds no rows"),
    (WRDATA.replace("2e-9 1.0 2.0", "2e-9 1.0 2.O"), "run.txt line 4: '2.O' is not a number"),
    ("time v(b) v(b)\n0 1 2\n", "names a column twice"),
])
def test_refused_tables(text, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.table(text, ["v(b)"], where="run.txt")


# ---- runs ------------------------------------------------------------

def test_missing_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ngspice.NgspiceError, match="ngspice is not on the PATH"):
        ngspice.run(tmp_path, DIVIDER)


def test_divider_runs(tmp_path):
    log = ngspice.run(tmp_path, DIVIDER, name="divider")
    assert log == tmp_path / "divider.log"
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()
    assert ngspice.values(log.read_text(), ["v(a)"]) == {"v(a)": pytest.approx(1.0)}


def test_syntax_error_fails(tmp_path):
    deck = DIVIDER.replace("R1 in a 2k", "R1 in a 2k 3k 4k")
    with pytest.raises(ngspice.NgspiceError, match=r"ngspice failed \(.+\); see .*bench.log"):
        ngspice.run(tmp_path, deck)
    assert (tmp_path / "bench.log").is_file()


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="is not a folder"):
        ngspice.run(tmp_path / "none", DIVIDER)
