import pytest

from ivage.checks import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_unbuilt_parts_and_left_out_cells_pass(tmp_path):
    path = write(tmp_path, "# open items\n"
                           "path:adder          the Yosys-mapped adder path is not built yet\n"
                           "ring:bench          the ring oscillator is not built yet\n"
                           "ivage:liberty:sky130_fd_sc_hd__fa_1/tt_025C_1v80/present   left out, SUM rise 7.1% off\n"
                           "fault:sign_flip     planted patch flipping the sign is not written yet\n")
    assert pending.main([str(path)]) == 0


@pytest.mark.parametrize("row", [
    "ivage:reference:tt_025C_1v80/extracted   median 11.2%",
    "ivage:arcs:sky130_fd_sc_hd__nor3_4/tt_025C_1v80/delay/A-Y/fall   +6.1%",
    "path:adder          CIN to SUM[3] 12% slower than ngspice",
    "aging:rise_increment    14% off the second deck",
    "ring:frequency      the aged point is 11% off",
])
def test_accuracy_rows_fail(tmp_path, row):
    path = write(tmp_path, "ring:fit   the lmfit fit is not built yet\n" + row + "\n")
    assert pending.main([str(path)]) == 1


def test_built_check_with_unbuilt_words_elsewhere_fails(tmp_path):
    path = write(tmp_path, "path:adder   off by 12%, the fix is not built\n")
    assert pending.main([str(path)]) == 1


def test_garbled_row_fails(tmp_path):
    assert pending.main([str(write(tmp_path, "cells:sky130_fd_sc_hd__fa_1\n"))]) == 1
    assert pending.main([str(write(tmp_path, "not a key   reason here\n"))]) == 1


def test_missing_list_fails(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 1


@pytest.mark.parametrize("row", [
    "*:arcs:sky130_fd_sc_hd__clkinv_8/*/capacitance/A   tool: compared with the whole charge within 1.35",
    "path:fanout          the chain of four clkinv_8 times 17.3% fast, a listed miss of sta/fanout.toml",
])
def test_rough_capacitance_items_and_the_listed_fanout_cases_pass(tmp_path, row):
    assert pending.main([str(write(tmp_path, row + "\n"))]) == 0


@pytest.mark.parametrize("row", [
    "ivage:arcs:sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/delay/A-Y/rise   +6.1%, capacitance of the load right",
    "path:fanout_chain   a path row of another name is still the timed-path gate",
    "path:adder          the adder is 11% off while path:fanout lists the chain",
])
def test_delay_items_and_other_path_rows_still_fail(tmp_path, row):
    assert pending.main([str(write(tmp_path, row + "\n"))]) == 1
