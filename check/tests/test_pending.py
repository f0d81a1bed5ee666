# Pending-row rule

from ugli_check import cli
from ugli_check import pending

EXPECTED = {
    "brief:nldm": None,
    "leak:static/tt_025C_1v80": None,
    "miss:r10-cold-start": None,
    "ugli:arcs:sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/A-Z/fall": None,
    "ugli:arcs:sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/A-Z/rise": "needs a reason that starts with tool:",
    "ugli:reference:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80": "needs a reason that starts with tool:",
    "ugli:arcs:sky130_fd_sc_hd__einvp_1/tt_025C_1v80/slew/A-Z/fall": 'no figure with a unit after "checker"',
    "ugli:arcs:sky130_fd_sc_hd__einvp_1/tt_025C_1v80/slew/A-Z/rise": 'no figure with a unit after "command"',
    "unseen:einvp_1/A-Z/cell_fall": "gives no reason",
}


def test_each_row_of_the_case(cases):
    judged = pending.check(cases / "pending_rule")
    assert [row.key for row, _ in judged] == list(EXPECTED)
    for row, problem in judged:
        print(f"line {row.line} {row.key}: {problem or 'keeps the rule'}")
        expected = EXPECTED[row.key]
        if expected is None:
            assert problem is None
        else:
            assert problem is not None and expected in problem


def test_figures_need_a_unit_and_their_own_clause():
    print("a figure counts only with a unit and before the next semicolon")
    assert pending.has_figure("the command gives 49.74 ps", "command")
    assert pending.has_figure("the command's ngspice +11.7%", "command")
    assert pending.has_figure("the command gives 4.6fF", "command")
    assert not pending.has_figure("the command gives 49.74", "command")
    assert not pending.has_figure("the command is wrong (R20); 49.74 ps", "command")
    assert not pending.has_figure("the commands give 49.74 ps", "command")
    assert not pending.has_figure("the command of R20ps", "command")


def test_command_line(cases, project, capsys):
    print("ugli-check pending fails on the case and passes on the project's own list")
    assert cli.main(["pending", "--pending", str(cases / "pending_rule")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert sum(1 for line in lines if line.startswith("FAIL pending")) == 5
    assert lines[-1] == "pending: FAIL"
    assert cli.main(["pending", "--pending", str(project / "signoff" / "pending")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "pending: PASS"


def test_missing_list(cases, capsys):
    assert cli.main(["pending", "--pending", str(cases / "no_such_list")]) == 1
    assert any(line.startswith("FAIL pending: pending list") for line in capsys.readouterr().out.splitlines())
