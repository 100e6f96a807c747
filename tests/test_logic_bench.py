"""The logic command bench: its log parser, its refusals, and its benches on RTL that is wrong."""
import importlib.util
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "logic")
spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_complete_logs_give_their_figures():
    figures = bench.bench_figures(case("bench_pass.log"), "rtl")
    assert (figures["events"], figures["checks"], figures["failures"]) == (10, 30, 0)
    assert figures["cover capture hi=0 lo=0"] == 1
    assert bench.bench_figures(case("bench_failing.log"), "netlist")["failures"] == 2
    assert bench.reset_figures(case("reset_pass.log"), "netlist")["unknowns"] == 0
    figures = bench.reset_figures(case("reset_unknowns.log"), "rtl")
    assert (figures["unknowns"], figures["failures"]) == (5, 0)


@pytest.mark.parametrize("name, says", [
    ("bench_truncated.log", "no end line"),
    ("bench_garbled.log", "not a count"),
    ("bench_fatal.log", "unread line"),
])
def test_broken_logs_are_refused(name, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.bench_figures(case(name), "rtl")


def test_an_empty_log_is_refused():
    with pytest.raises(bench.BenchError, match="no end line"):
        bench.bench_figures("", "rtl")
    with pytest.raises(bench.BenchError, match="no end line"):
        bench.reset_figures("\n\n", "rtl")


def test_a_log_of_the_other_view_is_refused():
    with pytest.raises(bench.BenchError, match="view rtl, not netlist"):
        bench.bench_figures(case("bench_pass.log"), "netlist")


def test_figures_that_disagree_are_refused():
    text = case("bench_pass.log")
    with pytest.raises(bench.BenchError, match="checks for"):
        bench.bench_figures(text.replace("checks = 30", "checks = 29"), "rtl")
    with pytest.raises(bench.BenchError, match="FAIL lines"):
        bench.bench_figures(text.replace("failures = 0", "failures = 3"), "rtl")
    with pytest.raises(bench.BenchError, match="FAIL lines"):
        bench.bench_figures(case("bench_failing.log").replace("failures = 2", "failures = 0"), "netlist")
    with pytest.raises(bench.BenchError, match="given twice"):
        bench.bench_figures(text.replace("ramres_ctrl_tb: end", "ramres_ctrl_tb: failures = 0\nramres_ctrl_tb: end"), "rtl")
    with pytest.raises(bench.BenchError, match="no check ran"):
        bench.reset_figures(case("reset_pass.log").replace("checks = 17", "checks = 0"), "netlist")
    with pytest.raises(bench.BenchError, match="no unknowns"):
        bench.reset_figures(case("reset_pass.log").replace("ramres_ctrl_reset_tb: unknowns = 0\n", ""), "netlist")


def test_lines_out_of_place_are_refused():
    text = case("bench_pass.log")
    with pytest.raises(bench.BenchError, match="after the end line"):
        bench.bench_figures(text + "ramres_ctrl_tb: failures = 0\n", "rtl")
    finish = "/work/tests/logic/ramres_ctrl_tb.sv:285: $finish called at 10 (10ps)\n"
    with pytest.raises(bench.BenchError, match=r"\$finish before the end line"):
        bench.bench_figures(text.replace("ramres_ctrl_tb: end\n", finish), "rtl")
    with pytest.raises(bench.BenchError, match="unread line"):
        bench.bench_figures(text.replace("events = 10", "events 10"), "rtl")


def test_a_missing_kit_is_refused(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(bench.BenchError, match="missing file: /nokit/"):
        bench.check_files(bench.view_files("netlist"))


def scratch(tmp_path, rtl=None):
    """A copy of the RTL and the benches' sources, with the RTL edited by rtl(text)."""
    shutil.copytree(os.path.join(ROOT, "tests", "logic"), tmp_path / "tests" / "logic")
    (tmp_path / "rtl").mkdir()
    text = open(os.path.join(ROOT, bench.RTL)).read()
    if rtl is not None:
        edited = rtl(text)
        assert edited != text
        text = edited
    (tmp_path / bench.RTL).write_text(text)
    work = tmp_path / "work"
    work.mkdir()
    return str(tmp_path), str(work)


def run_rtl(root, work):
    compiled = bench.compile_bench(bench.BENCH, "rtl", work, root)
    figures = bench.bench_figures(bench.simulate(compiled, "bench", work), "rtl")
    compiled = bench.compile_bench(bench.RESET, "rtl", work, root)
    unknowns = 0
    failures = 0
    for phi2d, rst_low in bench.RESET_RUNS:
        text = bench.simulate(compiled, f"reset{phi2d}{rst_low}", work, [f"+phi2d={phi2d}", f"+rst_at_power_up={rst_low}"])
        reset = bench.reset_figures(text, "rtl")
        unknowns += reset["unknowns"]
        failures += reset["failures"]
    return figures["failures"], failures, unknowns


def test_the_rtl_as_it_stands_passes(tmp_path):
    assert run_rtl(*scratch(tmp_path)) == (0, 0, 0)


def test_the_planted_fault_fails_the_bench(tmp_path):
    root, work = scratch(tmp_path, lambda text: text.replace("assign plus   = hi_q & lo_q;", "assign plus   = hi_q;"))
    bench_failures, _, unknowns = run_rtl(root, work)
    assert bench_failures > 0
    assert unknowns == 0


def test_a_register_without_reset_gives_unknowns(tmp_path):
    root, work = scratch(tmp_path, lambda text: text.replace("      lo_q <= 1'b1;\n", "", 1))
    bench_failures, _, unknowns = run_rtl(root, work)
    assert bench_failures > 0
    assert unknowns > 0


def test_a_swapped_reset_value_fails_the_reset_test(tmp_path):
    root, work = scratch(tmp_path, lambda text: text.replace("hi_q <= 1'b0;", "hi_q <= 1'b1;", 1))
    _, reset_failures, unknowns = run_rtl(root, work)
    assert reset_failures > 0
    assert unknowns == 0


def test_rtl_that_does_not_compile_is_refused(tmp_path):
    root, work = scratch(tmp_path, lambda text: text.replace("endmodule", "endmodul"))
    with pytest.raises(bench.BenchError, match="iverilog failed"):
        bench.compile_bench(bench.BENCH, "rtl", work, root)


def test_a_missing_bench_file_is_refused(tmp_path):
    root, work = scratch(tmp_path)
    os.remove(os.path.join(root, "tests", "logic", "ramres_ctrl_ref.sv"))
    with pytest.raises(bench.BenchError, match="missing file"):
        bench.compile_bench(bench.BENCH, "rtl", work, root)


def test_a_stale_netlist_is_refused(tmp_path):
    root, _ = scratch(tmp_path)
    netlist = os.path.join(root, bench.NETLIST)
    os.makedirs(os.path.dirname(netlist))
    open(netlist, "w").close()
    os.utime(netlist, (1, 1))
    with pytest.raises(bench.BenchError, match="older than"):
        bench.check_netlist_fresh(root)
    os.remove(netlist)
    with pytest.raises(bench.BenchError, match="missing file"):
        bench.check_netlist_fresh(root)
