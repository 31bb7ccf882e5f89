import pytest

from autonul import logic
from autonul.logic import LogicError, failed_checks, read_figures

CASES = logic.ROOT / "tests/cases"
BENCH_NAMES = ("failures", "checks", "offsets")
RESET_NAMES = ("unknown_outputs", "reset_points")
PHASE_NAMES = ("az_checks", "strobe_checks", "strobe_outside_checks")
PHASE_CHECKS = 2 * 12 + 1   # AZ and STROBE of every bit, and STROBE outside the bits


def case(name):
    return (CASES / name).read_text()


# OUTPUT OF THE BENCHES

def test_failed_run_gives_its_counts():
    output = case("logic_bench_failed.txt")
    assert read_figures(output, BENCH_NAMES, "logic_tb") == {"failures": 2, "checks": 1649, "offsets": 407}
    assert [line.split()[1] for line in failed_checks(output)] == ["code", "residual"]


def test_phase_checks_are_read_apart_from_the_total():
    output = case("logic_bench_phases_failed.txt")
    assert read_figures(output, BENCH_NAMES, "logic_tb") == {"failures": 3, "checks": 11947, "offsets": 407}
    assert read_figures(output, PHASE_NAMES, "logic_tb") == {
        "az_checks": 4944, "strobe_checks": 4944, "strobe_outside_checks": 412}
    assert [line.split()[1] for line in failed_checks(output)] == ["az", "strobe", "strobe_outside"]


def test_reset_run_gives_its_counts():
    figures = read_figures(case("logic_reset_passed.txt"), RESET_NAMES, "logic_reset_tb")
    assert figures == {"unknown_outputs": 0, "reset_points": 6}


@pytest.mark.parametrize("name, message", [
    ("logic_bench_missing.txt", "printed no failures"),
    ("logic_bench_unparsed.txt", "unreadable line 'failures =           0'"),
    ("logic_bench_fatal.txt", "stopped on an error"),
])
def test_bad_output_fails_clearly(name, message):
    with pytest.raises(LogicError, match=message):
        read_figures(case(name), BENCH_NAMES, "logic_tb")


def test_figure_printed_twice_fails():
    output = case("logic_bench_failed.txt") + "failures = 0\n"
    with pytest.raises(LogicError, match="printed failures 2 times"):
        read_figures(output, BENCH_NAMES, "logic_tb")


# COMMAND

def run_command(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    try:
        logic.main()
        code = 0
    except SystemExit as stop:
        code = stop.code
    return code, capsys.readouterr()


def test_command_prints_the_figures(monkeypatch, capsys, tmp_path):
    code, printed = run_command(monkeypatch, capsys, tmp_path)
    assert code == 0, printed.err
    figures = dict(line.split(" = ") for line in printed.out.splitlines())
    assert list(figures) == list(logic.ORDER) + ["cpu_s"]
    # printed for the log only; its size depends on the machine
    float(figures["cpu_s"])
    assert figures["failures"] == "0"
    assert figures["unknown_outputs"] == "0"
    assert int(figures["checks"]) >= (3 + PHASE_CHECKS) * int(figures["offsets"])


def test_command_prints_nothing_when_the_model_stops(monkeypatch, capsys, tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("".join(case("model_parameters_tt.txt").splitlines(True)[:20]))
    monkeypatch.setattr(logic, "PARAMETERS", short)
    code, printed = run_command(monkeypatch, capsys, tmp_path)
    assert code not in (0, None)
    assert printed.out == ""
    assert "vvp failed on logic_tb" in str(code)


def test_command_prints_nothing_when_compilation_fails(monkeypatch, capsys, tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module logic_reset_tb; initial begin $display(\"x\") end endmodule\n")
    benches = dict(logic.BENCHES, logic_reset_tb=((broken,), RESET_NAMES))
    monkeypatch.setattr(logic, "BENCHES", benches)
    code, printed = run_command(monkeypatch, capsys, tmp_path)
    assert printed.out == ""
    assert "iverilog failed on logic_reset_tb" in str(code)
