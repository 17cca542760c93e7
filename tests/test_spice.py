from pathlib import Path

import pytest

from kutsel import spice

WHERE = "a.spice:3: device X1"


def test_parameters_are_read_by_lower_case_key():
    assert spice.parameters(WHERE, ["W=0.84", "l=0.15"], ("w", "l")) == {"w": "0.84", "l": "0.15"}


def test_no_parameters_for_no_keys():
    assert spice.parameters(WHERE, [], ()) == {}


@pytest.mark.parametrize("fields, message", [
    (["w=1", "l=2", "m=2"], "a.spice:3: device X1: unknown parameter 'm=2'"),
    (["w=1", "W=2", "l=2"], "a.spice:3: device X1: w is given twice"),
    (["w=1"], "a.spice:3: device X1 has no l"),
    ([], "a.spice:3: device X1 has no w, l"),
    (["w"], "a.spice:3: device X1 has no l"),
])
def test_an_unknown_repeated_or_missing_key_fails(fields, message):
    with pytest.raises(spice.NetlistError) as error:
        spice.parameters(WHERE, fields, ("w", "l"))
    assert str(error.value) == message


# passive corners of the specification
def test_locked_corners_move_the_passives():
    found = spice.corners()
    print({name: corner.passives for name, corner in found.items()})
    assert (found["tt"].passives, found["ss"].passives, found["ff"].passives) == ("typ", "high", "low")


def corner_toml(path, res, cap):
    path.write_text(f'[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.62\ntemp = 125\nres = "{res}"\ncap = "{cap}"\n')
    return path


@pytest.mark.parametrize("res, cap", [("high", "low"), ("high", "typ"), ("nokit", "nokit")])
def test_unequal_or_unknown_passives_fail(tmp_path, res, cap):
    path = corner_toml(tmp_path / "limits.toml", res, cap)
    with pytest.raises(spice.SpiceError) as error:
        spice.corners(path)
    print(error.value)
    assert "res and cap must be one of typ, low, high, and equal" in str(error.value)


def test_passives_default_to_typ(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    assert spice.corners(path)["tt"].passives == "typ"


# a small library laid out as the kit's
SECTION_TT = """\
* fake kit library
.lib tt
.param corner_factor=1

.include continuous/parameters_fet_tt.spice
.include "continuous/parameters_res_nom.spice"
.include continuous/parameters_cap_nom.spice
* models
.include continuous/models_resistors.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl tt

.lib fets
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.endl fets

.lib broken
.include continuous/parameters_res_nom.spice
Xstray a b sky130_fd_pr__nfet_01v8
.endl broken
"""


def fake_library(folder, text=SECTION_TT):
    path = folder / "kit" / "sky130.lib.spice"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_section_at_typ_is_left_alone(tmp_path):
    library = fake_library(tmp_path)
    kit = library.parent
    assert spice.section_lines(library, "tt") == [
        ".param corner_factor=1",
        f".include {kit}/continuous/parameters_fet_tt.spice",
        f".include {kit}/continuous/parameters_res_nom.spice",
        f".include {kit}/continuous/parameters_cap_nom.spice",
        f".include {kit}/continuous/models_resistors.spice",
        f".include {kit}/rescap/res_typical__cap_typical.spice",
        f".include {kit}/rescap/res_typical__cap_typical__lin.spice",
    ]


@pytest.mark.parametrize("passives", ["high", "low"])
def test_section_swaps_the_passives(tmp_path, passives):
    library = fake_library(tmp_path)
    kit = library.parent
    lines = spice.section_lines(library, "tt", passives)
    print("\n".join(lines))
    assert lines == [
        ".param corner_factor=1",
        f".include {kit}/continuous/parameters_fet_tt.spice",
        f".include {kit}/continuous/parameters_res_{passives}.spice",
        f".include {kit}/continuous/parameters_cap_{passives}.spice",
        f".include {kit}/continuous/models_resistors.spice",
        f".include {kit}/rescap/res_{passives}__cap_{passives}.spice",
        f".include {kit}/rescap/res_{passives}__cap_{passives}__lin.spice",
    ]


@pytest.mark.parametrize("passives", ["typ", "high", "low"])
def test_kit_section_includes_whole_paths(passives):
    lines = spice.section_lines(spice.kit_library(), "tt", passives)
    includes = [Path(line.split(None, 1)[1]) for line in lines if line.startswith(".include ")]
    print(f"{passives}: {len(includes)} includes")
    assert includes
    for path in includes:
        assert path.is_absolute() and path.is_file(), path
    names = {path.name for path in includes}
    nominal = {"typ": "nom", "high": "high", "low": "low"}[passives]
    assert {f"parameters_res_{nominal}.spice", f"parameters_cap_{nominal}.spice"} <= names
    if passives != "typ":
        assert not any("_nom" in name or "typical" in name for name in names)


@pytest.mark.parametrize("section, passives, message", [
    ("sf", "high", "has no section sf"),
    ("broken", "typ", "cannot read 'Xstray a b sky130_fd_pr__nfet_01v8' in section broken"),
    ("fets", "high", "section fets names no nominal resistor or capacitor parameters to swap"),
    ("tt", "nokit", "unknown passive corner 'nokit'"),
])
def test_section_fails(tmp_path, section, passives, message):
    library = fake_library(tmp_path)
    with pytest.raises(spice.SpiceError) as error:
        spice.section_lines(library, section, passives)
    print(error.value)
    assert message in str(error.value)


def test_missing_library_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.section_lines(tmp_path / "nokit.lib.spice", "tt", "high")


def test_nested_section_without_passives(tmp_path):
    library = fake_library(tmp_path, SECTION_TT + """
.lib outer
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.lib sky130.lib.spice fets
.endl outer
""")
    kit = library.parent
    assert spice.section_lines(library, "outer", "high") == [
        f".include {kit}/continuous/parameters_res_high.spice",
        f".include {kit}/continuous/parameters_cap_high.spice",
        ".param corner_factor=1",
        f".include {kit}/continuous/parameters_fet_tt.spice",
    ]


def test_header_with_passives_at_tt_is_the_plain_library():
    corner = spice.corners()["tt"]
    plain = spice.header("t", corner)
    assert spice.header("t", corner, passives=True) == plain
    assert plain[1] == f".lib {spice.kit_library()} tt"


def test_header_with_passives_at_ss_expands_the_section():
    corner = spice.corners()["ss"]
    lines = spice.header("t", corner, includes=["a.spice"], passives=True)
    assert lines[0] == "t"
    assert not any(line.startswith(".lib ") for line in lines)
    assert f".include {spice.kit_library().parent}/continuous/parameters_res_high.spice" in lines
    assert f".include {spice.kit_library().parent}/continuous/parameters_fet_ss.spice" in lines
    assert lines[-2:] == [".temp 125", f".include {Path('a.spice').resolve()}"]
