"""Corner tests"""

import pytest

from measure import spice

# the specification's corners: process, vdd, temperature, vddq, rext_pct, resistor and capacitor corner
SPECIFIED = {
    "typical": ("tt", 1.2, 25, 0.4, 0.0, "typ"),
    "slow": ("ss", 1.14, 125, 0.38, 1.0, "wcs"),
    "slow_cold": ("ss", 1.14, -40, 0.38, 1.0, "wcs"),
    "fast": ("ff", 1.26, -40, 0.42, -1.0, "bcs"),
}


def signoff_environment(corner="slow", **changes):
    environ = {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "125",
               "SIGNOFF_VDDQ": "0.38", "SIGNOFF_REXT_PCT": "1"}
    environ.update(changes)
    return {key: value for key, value in environ.items() if value is not None}


def test_limits_hold_the_specified_corners():
    print("limits: the four corners of the specification, with their supplies and parameters")
    corners = spice.corners()
    assert set(corners) == set(SPECIFIED)
    for name, (process, vdd, temp, vddq, rext, passive) in SPECIFIED.items():
        corner = corners[name]
        assert (corner["process"], corner["vdd"], corner["temp"]) == (process, vdd, temp)
        assert corner["params"] == {"vddq": vddq, "rext_pct": rext}
        assert corner.get("res", "typ") == passive and corner.get("cap", "typ") == passive


@pytest.mark.parametrize("name", list(SPECIFIED))
def test_header_carries_the_corner(name):
    print(f"corner_header: {name} loads its process, passives, temperature and supplies")
    process, vdd, temp, vddq, rext, passive = SPECIFIED[name]
    header = spice.corner_header(name)
    assert f"cornerMOSlv.lib mos_{process}" in header
    assert f"cornerRES.lib res_{passive}" in header
    assert f"cornerCAP.lib cap_{passive}" in header
    assert f".temp {temp}\n" in header
    assert f".param vdd={vdd}\n" in header
    assert f".param vddq={vddq}\n" in header
    assert f".param rext_pct={rext}\n" in header


def test_corner_values_from_signoff():
    print("corner_values: under signoff the supplies come from SIGNOFF_VDD and SIGNOFF_<PARAMETER>")
    # values unlike the limits file's, so that reading the file would show
    environ = signoff_environment(SIGNOFF_VDD="1.1", SIGNOFF_VDDQ="0.37", SIGNOFF_TEMP="100")
    values = spice.corner_values("slow", environ)
    assert values["vdd"] == 1.1
    assert values["vddq"] == 0.37
    assert values["temp"] == 100
    assert values["rext_pct"] == 1.0
    assert values["source"] == "signoff's environment"


def test_corner_values_outside_signoff():
    print("corner_values: outside signoff the limits file gives the corner")
    values = spice.corner_values("fast", {})
    assert (values["vdd"], values["vddq"], values["rext_pct"]) == (1.26, 0.42, -1.0)
    assert values["source"] == "the limits file"


@pytest.mark.parametrize("missing", ["SIGNOFF_VDD", "SIGNOFF_VDDQ", "SIGNOFF_REXT_PCT", "SIGNOFF_TEMP"])
def test_corner_values_missing_under_signoff(missing):
    print(f"corner_values: signoff without {missing} raises rather than fall back to the file")
    with pytest.raises(ValueError, match=missing):
        spice.corner_values("slow", signoff_environment(**{missing: None}))


def test_corner_values_garbled_under_signoff():
    print("corner_values: a supply that is no number, or another corner's name, raises")
    with pytest.raises(ValueError, match="not a number"):
        spice.corner_values("slow", signoff_environment(SIGNOFF_VDDQ="0.38V"))
    with pytest.raises(ValueError, match="not typical"):
        spice.corner_values("typical", signoff_environment())


def test_check_header_accepts_its_corner():
    print("check_header: the typical header carries the typical corner")
    spice.check_header(spice.corner_header("typical"), spice.corner_values("typical", {}))


@pytest.mark.parametrize("header, corner, problem", [("typical", "slow", "no mos_ss"),
                                                     ("fast", "slow_cold", "no mos_ss"),
                                                     ("slow", "slow_cold", "temp = 125")])
def test_check_header_refuses_another_corner(header, corner, problem):
    print(f"check_header: the {header} header does not pass for {corner}")
    with pytest.raises(ValueError, match=problem):
        spice.check_header(spice.corner_header(header), spice.corner_values(corner, {}))


def test_check_header_refuses_a_wrong_supply():
    print("check_header: a header whose vdd differs from signoff's corner fails")
    text = spice.corner_header("slow").replace(".param vdd=1.14\n", ".param vdd=1.2\n")
    with pytest.raises(ValueError, match="vdd = 1.2, but the corner has 1.14"):
        spice.check_header(text, spice.corner_values("slow", {}))


def test_check_header_refuses_a_missing_parameter():
    print("check_header: a header without vddq fails")
    text = spice.corner_header("typical").replace(".param vddq=0.4\n", "")
    with pytest.raises(ValueError, match="sets no vddq"):
        spice.check_header(text, spice.corner_values("typical", {}))
