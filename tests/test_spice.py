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
