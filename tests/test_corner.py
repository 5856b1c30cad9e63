import pytest

from ivage.corner import CornerError, parse


@pytest.mark.parametrize("name, process, temp, vdd, years, profile", [
    ("tt_025C_1v80", "tt", 25.0, 1.8, 0.0, ""),
    ("ss_100C_1v60", "ss", 100.0, 1.6, 0.0, ""),
    ("ff_n40C_1v95", "ff", -40.0, 1.95, 0.0, ""),
    ("tt_150C_1v80_nbti_10y_dc", "tt", 150.0, 1.8, 10.0, "dc"),
    ("tt_025C_1v80_nbti_1y_sp50", "tt", 25.0, 1.8, 1.0, "sp50"),
])
def test_good_names(name, process, temp, vdd, years, profile):
    corner = parse(name)
    assert (corner.name, corner.process, corner.temp, corner.years, corner.profile) == \
        (name, process, temp, years, profile)
    assert corner.vdd == pytest.approx(vdd)
    assert corner.fresh == (profile == "")


def test_aged_corner_reduces_to_its_operating_point():
    corner = parse("ss_100C_1v60_nbti_10y_sp50")
    assert corner.operating_point == "ss_100C_1v60"
    assert corner.fresh_partner == parse("ss_100C_1v60")


@pytest.mark.parametrize("name", ["tt_25C_1v80", "tt_025C", "tt_025C_1v80_nbti_sp50", "TT_025C_1v80", ""])
def test_bad_name_fails(name):
    with pytest.raises(CornerError, match="bad corner name"):
        parse(name)


def test_unknown_profile_fails():
    with pytest.raises(CornerError, match="unknown profile 'sp99'.*dc.*sp50"):
        parse("tt_025C_1v80_nbti_10y_sp99")


def test_unknown_process_fails():
    with pytest.raises(CornerError, match="unknown process 'nokit'"):
        parse("nokit_025C_1v80")


def test_zero_years_fails():
    with pytest.raises(CornerError, match="years must be positive"):
        parse("tt_025C_1v80_nbti_0y_sp50")


def test_model_file_is_no_profile():
    with pytest.raises(CornerError, match="unknown profile 'nbti'"):
        parse("tt_025C_1v80_nbti_10y_nbti")


@pytest.mark.parametrize("name, marked", [
    ("tt_125C_1v80", False), ("tt_n40C_1v80", False), ("tt_126C_1v80", True), ("tt_n41C_1v80", True),
    ("tt_150C_1v80_nbti_10y_dc", True), ("tt_025C_1v80_nbti_10y_sp50", False)])
def test_extrapolated_outside_minus_40_to_125_c(name, marked):
    assert parse(name).extrapolated is marked


@pytest.mark.parametrize("name, marked", [("tt_125C_1v80", False), ("tt_126C_1v80", True),
                                          ("tt_n40C_1v80", False), ("tt_n41C_1v80", True)])
def test_library_header_comment_marks_an_extrapolated_corner(name, marked):
    from ivage.kit import Kit, header
    from ivage.liberty import library_text

    text = library_text(parse(name), header(Kit(), "tt_025C_1v80"), [], [], "banner")
    first_lines = text.split("library (")[0]
    assert ("Extrapolated" in first_lines) is marked
    if marked:
        assert f"temperature, {parse(name).temp:g} C, lies outside -40 to 125 C" in first_lines
