import pytest

from ivage.checks import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_unbuilt_parts_and_left_out_cells_pass(tmp_path):
    path = write(tmp_path, "# open items\n"
                           "path:registers      the register-to-register path is not built yet\n"
                           "playback:ring       the drift check is not built yet at four aged corners\n"
                           "ivage:liberty:sky130_fd_sc_hd__fa_1/tt_025C_1v80/present   left out, SUM rise 7.1% off\n"
                           "fault:sign_flip     planted patch flipping the sign is not written yet\n")
    assert pending.main([str(path)]) == 0


@pytest.mark.parametrize("row", [
    "path:adder          the Yosys-mapped adder path is not built yet",
    "ring:bench          the ring oscillator is not built yet",
    "path:fanout         the chain of eight clkinv_8 is not built yet",
    "playback:ring:tt_125C_1v80_nbti_10y_sp50   the drift check is not built yet",
    "path:registers      the register-to-register path times 12% fast",
])
def test_an_accuracy_row_that_the_check_does_not_name_as_unbuilt_fails_whatever_its_reason(tmp_path, row):
    assert pending.main([str(write(tmp_path, row + "\n"))]) == 1


@pytest.mark.parametrize("row", [
    "ivage:reference:tt_025C_1v80/extracted   median 11.2%",
    "ivage:arcs:sky130_fd_sc_hd__nor3_4/tt_025C_1v80/delay/A-Y/fall   +6.1%",
    "path:adder          CIN to SUM[3] 12% slower than ngspice",
    "aging:rise_increment    14% off the second deck",
    "ring:frequency      the aged point is 11% off",
])
def test_accuracy_rows_fail(tmp_path, row):
    path = write(tmp_path, "path:registers   the register path is not built yet\n" + row + "\n")
    assert pending.main([str(path)]) == 1


def test_built_check_with_unbuilt_words_elsewhere_fails(tmp_path):
    path = write(tmp_path, "path:adder   off by 12%, the fix is not built\n")
    assert pending.main([str(path)]) == 1


def test_garbled_row_fails(tmp_path):
    assert pending.main([str(write(tmp_path, "cells:sky130_fd_sc_hd__fa_1\n"))]) == 1
    assert pending.main([str(write(tmp_path, "not a key   reason here\n"))]) == 1


def test_missing_list_fails(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 1


def test_rough_capacitance_items_pass(tmp_path):
    row = "*:arcs:sky130_fd_sc_hd__clkinv_8/*/capacitance/A   fall_capacitance a factor 1.364 below the whole charge"
    assert pending.main([str(write(tmp_path, row + "\n"))]) == 0


@pytest.mark.parametrize("row", [
    "ivage:arcs:sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/delay/A-Y/rise   +6.1%, capacitance of the load right",
    "path:fanout         the chain of four clkinv_8 times 17.3% fast",
    "path:adder          the adder is 11% off",
    "playback:ring:tt_125C_1v80_nbti_10y_sp50   the drift check 27.3% of the drift short, past its 25%",
])
def test_delay_items_path_rows_and_a_narrowed_drift_row_fail(tmp_path, row):
    assert pending.main([str(write(tmp_path, row + "\n"))]) == 1
