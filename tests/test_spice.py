import pytest

from simulation import spice


def test_compose_orders_includes_with_absolute_paths(cases):
    deck = spice.compose("title line\nsecond", cases / "header.spice", cases / "netlist.spice",
                         "r1 a 0 1k\n", includes=[cases / "hierarchy.spice"])
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines[1:4] == [f".include {(cases / name).resolve()}"
                          for name in ("header.spice", "netlist.spice", "hierarchy.spice")]
    assert lines[-2:] == ["r1 a 0 1k", ".end"]


def test_compose_missing_include_fails(cases):
    with pytest.raises(RuntimeError, match="does not exist"):
        spice.compose("t", cases / "no_header.spice", cases / "netlist.spice", "")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a 0 nosuch",
    "Error on line 12 : r1 a b",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "singular matrix:  check node a",
    " meas tran x when v(a)=5 failed!",
])
def test_failure_lines_found(line):
    assert spice.failure_lines(f"Circuit: x\n{line}\nNo. of Data Rows : 3\n") == [line]


def test_clean_log_passes():
    assert spice.failure_lines("Warning: vdd: no DC value\nerror_v = 1.0\nidd_ua = 0.3\n") == []


def test_failed_measure_raises(tmp_path):
    body = "v1 a 0 sin(0 1 1e9)\nr1 a 0 1k\n.control\ntran 10p 2n\nmeas tran x when v(a)=5\n.endc"
    with pytest.raises(RuntimeError, match="failed!"):
        spice.run("measure deck\n" + body + "\n.end\n", tmp_path)
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")
    assert (tmp_path / "deck.log").is_file()


def test_run_returns_log(tmp_path):
    log = spice.run("echo deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho net_z_probe 5\n.endc\n.end\n", tmp_path)
    assert "net_z_probe 5" in log


def test_notes_stay_out_of_the_returned_log(tmp_path):
    deck = "note deck\nr1 a 0 1k\nv1 a 0 dc 1 pwl(0 0 1n 1)\n.control\ntran 10p 1n\necho net_z_probe 5\n.endc\n.end\n"
    log = spice.run(deck, tmp_path)
    assert "net_z_probe 5" in log
    assert "dc value used" not in log
    assert "dc value used" in (tmp_path / "deck.err").read_text()


def test_failure_on_standard_error_raises(tmp_path):
    deck = "error deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = nofunction(3)\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="failures"):
        spice.run(deck, tmp_path)
