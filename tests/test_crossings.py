# ----------------------------------------------------------------------------
# test_crossings.py : tests of the clock-domain crossing check
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from sunchill.crossings import CheckError, check_file, load_kit

ROOT   = Path(__file__).parents[1]
CASES  = Path(__file__).parent / "cases"
CLOCKS = ["CLK_REF", "OSC"]
CELL   = "sky130_fd_sc_hd__"


def run(case):
    return check_file(CASES / f"crossings_{case}.v", CLOCKS)


def flagged(result):
    return sorted(violation.flop for violation in result.violations)


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

def test_flop_roles_come_from_liberty():
    kit = load_kit()
    falling = kit.cell(CELL + "dfrtn_1")
    assert (falling.kind, falling.clock, falling.data, falling.asynchronous) == \
        ("flop", ("CLK_N",), ("D",), ("RESET_B",))
    scan = kit.cell(CELL + "sdfbbp_1")
    assert set(scan.data) == {"D", "SCD", "SCE"}
    assert set(scan.asynchronous) == {"RESET_B", "SET_B"}
    assert scan.outputs == ("Q", "Q_N")


def test_buffers_and_inverters():
    kit = load_kit()
    assert kit.cell(CELL + "buf_1").buffer
    assert kit.cell(CELL + "dlygate4sd3_1").buffer
    assert not kit.cell(CELL + "inv_1").buffer
    assert kit.cell(CELL + "ha_1").depends == {"COUT": ("A", "B"), "SUM": ("A", "B")}


@pytest.mark.parametrize("name", [CELL + "fill_1", CELL + "tapvpwrvgnd_1", CELL + "decap_3",
                                  "sky130_ef_sc_hd__decap_12", "sky130_ef_sc_hd__fill_8"])
def test_fill_tap_and_decap_have_no_signal_pins(name):
    cell = load_kit().cell(name)
    assert (cell.kind, cell.inputs, cell.outputs) == ("physical", (), ())
    assert "VPWR" in cell.power


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_clean_synchronisers_each_way():
    result = run("clean")
    assert result.violations == []
    assert result.first_stages == {"window_sync0_reg": "window_open_reg", "ack_sync0_reg": "counting_reg"}
    assert result.domains["window_sync1_reg"] == "OSC"
    assert result.domains["done_reg"] == "CLK_REF"


def test_count_enable_ignoring_the_synchroniser():
    result = run("count_enable")
    assert len(result.violations) == 1
    assert flagged(result) == ["count_reg[0]"]
    assert "reads window_open_reg (window_open) [CLK_REF] through logic" in result.violations[0].message


def test_first_stage_feeding_two_flops():
    result = run("two_loads")
    assert len(result.violations) == 1
    assert flagged(result) == ["sync0_reg"]
    assert "sync1a_reg.D" in result.violations[0].message
    assert "sync1b_reg.D" in result.violations[0].message


def test_first_stage_feeding_a_gate_or_a_port():
    result = run("gate_load")
    assert len(result.violations) == 2
    assert flagged(result) == ["ack0_reg", "sync0_reg"]
    messages = {violation.flop: violation.message for violation in result.violations}
    assert "sync0_inverter.A" in messages["sync0_reg"]
    assert "output ACK_EARLY" in messages["ack0_reg"]


def test_first_stage_with_logic_before_it():
    result = run("logic_before")
    assert len(result.violations) == 3
    assert flagged(result) == ["sync_a0_reg", "sync_b0_reg", "sync_d0_reg"]
    assert result.first_stages == {"sync_c0_reg": "window_open_reg"}


def test_set_and_reset_from_the_other_domain():
    result = run("foreign_reset")
    assert len(result.violations) == 2
    assert flagged(result) == ["cleared_reg", "preset_reg"]
    assert all("set/reset from window_open_reg" in violation.message for violation in result.violations)


def test_clock_outside_the_named_domains():
    result = run("no_clock")
    assert len(result.violations) == 3
    assert flagged(result) == ["muxed_reg", "reset_clocked_reg", "tied_reg"]
    messages = {violation.flop: violation.message for violation in result.violations}
    assert messages["muxed_reg"] == "clock reaches CLK_REF and OSC"
    assert messages["reset_clocked_reg"] == "clock reaches no named clock, only RST_N"
    assert result.domains["late_reg"] == "CLK_REF"


def test_ripple_clocked_flops_take_their_root_domain():
    result = run("ripple")
    assert result.domains["div1_reg"] == "CLK_REF"
    assert result.domains["div2_reg"] == "CLK_REF"
    assert result.domains["osc_div1_reg"] == "OSC"
    assert result.domains["sync1_reg"] == "OSC"
    assert result.first_stages == {"sync0_reg": "div2_reg"}
    assert len(result.violations) == 1
    assert flagged(result) == ["slip_reg"]


def test_unnamed_clock_leaves_its_flops_without_a_domain():
    result = check_file(CASES / "crossings_count_enable.v", ["CLK_REF"])
    assert len(result.violations) == 5
    assert flagged(result) == ["count_reg[0]", "count_reg[1]", "counting_reg", "window_sync0_reg", "window_sync1_reg"]
    assert {violation.message for violation in result.violations} == {"clock reaches no named clock, only OSC"}


# ----------------------------------------------------------------------------
# Netlists that cannot be checked
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("latch",        r"dlxtp_1 output Q has function 'IQ', which is not logic of its inputs"),
    ("no_flop",      r"module no_flop has no flop"),
])
def test_unreadable_netlists_raise(case, message):
    with pytest.raises(CheckError, match=message):
        run(case)


def damaged(tmp_path, name, old, new, cut=False):
    """crossings_clean.v with one line changed, or cut off from that line on."""
    lines = (CASES / "crossings_clean.v").read_text().splitlines(keepends=True)
    matches = [number for number, line in enumerate(lines) if line.rstrip() == old]
    assert len(matches) == 1, f"{old!r} is not one line of crossings_clean.v"
    number = matches[0]
    lines = lines[:number] if cut else lines[:number] + [new + "\n"] + lines[number + 1:]
    path = tmp_path / f"crossings_{name}.v"
    path.write_text("".join(lines))
    return path


@pytest.mark.parametrize("name, old, new, cut, message", [
    ("garbled", "    .D(counting),", "    .D(counting)", False,
     r"crossings_garbled\.v:77: cannot read 'sky130_fd_sc_hd__dfrtp_1 ack_sync0_reg"),
    ("truncated", "    .D(enable),", "", True,
     r"crossings_truncated\.v:60: netlist ends without endmodule"),
    ("unknown_cell", " sky130_fd_sc_hd__dfrtp_1 ack_sync1_reg (.CLK(CLK_REF),",
     " sky130_fd_sc_hd__dfrtp_7 ack_sync1_reg (.CLK(CLK_REF),", False,
     r"unknown cell sky130_fd_sc_hd__dfrtp_7"),
    ("expression", " assign enable = \\window_sync[1] ;", " assign enable = \\window_sync[1]  & counting;", False,
     r"crossings_expression\.v:57: cannot read 'assign enable"),
    ("open_clock", " sky130_fd_sc_hd__dfrtp_1 ack_sync1_reg (.CLK(CLK_REF),",
     " sky130_fd_sc_hd__dfrtp_1 ack_sync1_reg (.CLK(),", False,
     r"clock pin CLK of ack_sync1_reg is unconnected"),
])
def test_damaged_netlists_raise(tmp_path, name, old, new, cut, message):
    with pytest.raises(CheckError, match=message):
        check_file(damaged(tmp_path, name, old, new, cut), CLOCKS)


def test_unknown_clock_name_raises():
    with pytest.raises(CheckError, match="clock CLK_X is not an input"):
        check_file(CASES / "crossings_clean.v", ["CLK_X", "OSC"])


def test_missing_netlist_raises():
    with pytest.raises(CheckError, match="cannot read"):
        check_file(CASES / "crossings_missing.v", CLOCKS)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def command(case):
    path = case if isinstance(case, Path) else CASES / f"crossings_{case}.v"
    return subprocess.run([sys.executable, "-m", "sunchill.crossings", str(path),
                           "--clock", "CLK_REF", "--clock", "OSC"],
                          cwd=ROOT, capture_output=True, text=True, check=False)


def test_command_prints_violations_and_count():
    completed = command("count_enable")
    assert completed.returncode == 0
    lines = completed.stdout.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("count_reg[0] (COUNT[0]) [OSC]: reads window_open_reg")
    assert lines[1] == "crossing_errors = 1"


def test_command_on_a_clean_netlist():
    completed = command("clean")
    assert (completed.returncode, completed.stdout) == (0, "crossing_errors = 0\n")


def test_command_fails_when_it_cannot_run(tmp_path):
    completed = command(damaged(tmp_path, "truncated", "    .D(enable),", "", cut=True))
    assert completed.returncode != 0
    assert "crossing_errors" not in completed.stdout
    assert "truncated" in completed.stderr
