# ---------------------------------------------------------------------------
# test_logicrun.py  result lines and Icarus runs of the logic bench
# ---------------------------------------------------------------------------

import shutil

import pytest

from moorgainstage import logicrun

BENCH = """\
dies = 102
longest_search_cycles = 5279
worst_residual_mv = 0.200
failures = 0
trim_sar_tb.sv:273: $finish called at 5214460000 (1ps)
"""

FAILING = """\
FAIL rising die -11500 uV: code 61 leaves 0.300 mV
FAIL falling die -11500 uV: code 2 leaves 0.300 mV
dies = 102
longest_search_cycles = 5279
worst_residual_mv = 0.400
failures = 2
"""

RESET = """\
unknown at 55 ns (5 ns after reset, no clock): trim xxxxxx busy 0 done 0
reset_checks = 7
unknown_outputs = 6
"""

HAS_ICARUS = shutil.which("iverilog") is not None and shutil.which("vvp") is not None


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

def test_passing_bench_is_read():
    figures = logicrun.judge_bench(BENCH)
    assert figures == {"dies": 102, "longest_search_cycles": 5279,
                       "worst_residual_mv": 0.2, "failures": 0}


def test_failing_bench_keeps_its_count():
    figures = logicrun.judge_bench(FAILING)
    assert figures["failures"] == 2
    assert figures["worst_residual_mv"] == 0.4


def test_fail_lines_with_zero_failures_are_refused():
    text = FAILING.replace("failures = 2", "failures = 0")
    with pytest.raises(logicrun.LogicError, match="FAIL lines"):
        logicrun.judge_bench(text)


@pytest.mark.parametrize("name", ["dies", "longest_search_cycles",
                                  "worst_residual_mv", "failures"])
def test_missing_bench_line_fails(name):
    text = "\n".join(line for line in BENCH.splitlines() if not line.startswith(name))
    with pytest.raises(logicrun.LogicError, match=f"without {name}"):
        logicrun.judge_bench(text)


@pytest.mark.parametrize("line", ["failures = 3x", "failures: 0", "failures =",
                                  "failures = 0.5", "dies = ninety"])
def test_garbled_line_fails(line):
    name = line.split()[0].rstrip(":")
    text = "\n".join(line if old.startswith(name) else old for old in BENCH.splitlines())
    with pytest.raises(logicrun.LogicError, match="garbled"):
        logicrun.judge_bench(text)


def test_repeated_line_fails():
    with pytest.raises(logicrun.LogicError, match="twice"):
        logicrun.judge_bench(BENCH + "failures = 0\n")


@pytest.mark.parametrize("dies", [51, 98, 204])
def test_wrong_die_count_fails(dies):
    with pytest.raises(logicrun.LogicError, match="dies"):
        logicrun.judge_bench(BENCH.replace("dies = 102", f"dies = {dies}"))


def test_reset_count_is_read():
    assert logicrun.judge_reset(RESET) == {"reset_checks": 7, "unknown_outputs": 6}


def test_reset_with_fewer_samples_fails():
    with pytest.raises(logicrun.LogicError, match="sampled 6 times"):
        logicrun.judge_reset(RESET.replace("reset_checks = 7", "reset_checks = 6"))


def test_reset_without_count_fails():
    with pytest.raises(logicrun.LogicError, match="without unknown_outputs"):
        logicrun.judge_reset("reset_checks = 7\n")


# ---------------------------------------------------------------------------
# Icarus runs
# ---------------------------------------------------------------------------

def copy_rtl(folder):
    folder.mkdir()
    for name in ["trim_sar.sv", "trim_sar_tb.sv", "trim_sar_reset_tb.sv"]:
        shutil.copy(logicrun.RTL / name, folder / name)
    return folder


@pytest.mark.skipif(not HAS_ICARUS, reason="iverilog and vvp are not on PATH")
def test_design_passes_both_benches(tmp_path, capsys):
    assert logicrun.main(["--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
    assert "dies = 102" in lines


@pytest.mark.skipif(not HAS_ICARUS, reason="iverilog and vvp are not on PATH")
def test_compile_error_fails(tmp_path, capsys):
    rtl = copy_rtl(tmp_path / "rtl")
    source = rtl / "trim_sar.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    assert logicrun.main(["--rtl", str(rtl), "--out", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "iverilog failed" in captured.err
    assert "failures" not in captured.out


@pytest.mark.skipif(not HAS_ICARUS, reason="iverilog and vvp are not on PATH")
def test_bench_without_result_line_fails(tmp_path, capsys):
    rtl = copy_rtl(tmp_path / "rtl")
    (rtl / "trim_sar_tb.sv").write_text(
        "module trim_sar_tb;\n"
        "    initial begin\n"
        "        $display(\"dies = 102\");\n"
        "        $finish;\n"
        "    end\n"
        "endmodule\n")
    assert logicrun.main(["--rtl", str(rtl), "--out", str(tmp_path / "run")]) == 1
    assert "without" in capsys.readouterr().err


def test_missing_testbench_fails(tmp_path, capsys):
    rtl = copy_rtl(tmp_path / "rtl")
    (rtl / "trim_sar_reset_tb.sv").unlink()
    (rtl / "trim_sar_tb.sv").unlink()
    assert logicrun.main(["--rtl", str(rtl), "--out", str(tmp_path / "run")]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_simulator_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logicrun.main(["--out", str(tmp_path / "run")]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err


def test_run_folder_follows_signoff_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert logicrun.main([]) == 1
    assert (tmp_path / "signoff").is_dir()
