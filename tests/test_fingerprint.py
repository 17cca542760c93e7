"""The fingerprint metric code on hand-made bit vectors and states."""

import pytest

from kutsel.fingerprint import states
from kutsel.fingerprint.states import FingerprintError

N = 64


def ones_at(*positions, length=N):
    vector = [0] * length
    for position in positions:
        vector[position] = 1
    return vector


# distance and weight


def test_all_equal():
    vector = ones_at(0, 5, 63)
    assert states.distance_pct(vector, list(vector)) == 0.0


def test_all_different():
    vector = ones_at(0, 5, 63)
    assert states.distance_pct(vector, [1 - bit for bit in vector]) == 100.0


@pytest.mark.parametrize("position", [0, N - 1])
def test_one_bit_different_at_each_end(position):
    first = [0] * N
    second = ones_at(position)
    assert states.distance_pct(first, second) == pytest.approx(100 / N)
    assert states.distance_pct(second, first) == pytest.approx(100 / N)


@pytest.mark.parametrize("position", [0, N - 1])
def test_weight_of_one_bit_at_each_end(position):
    assert states.weight_pct([ones_at(position)]) == pytest.approx(100 / N)


def test_weight_over_two_chips():
    assert states.weight_pct([[1] * N, [0] * N]) == 50.0
    assert states.weight_pct([[1] * N, [1] * N]) == 100.0


def test_unequal_lengths_fail():
    with pytest.raises(FingerprintError, match="63 and 64 bits"):
        states.distance_pct([0] * 63, [0] * 64)
    with pytest.raises(FingerprintError, match="64 and 63 bits"):
        states.distance_pct([0] * 64, [0] * 63)


@pytest.mark.parametrize("text", ["0101x0", "01 01", "0102", "", "  "])
def test_garbled_line_fails(text):
    with pytest.raises(FingerprintError):
        states.parse_bits(text)


def test_parse_bits():
    assert states.parse_bits("0110\n") == [0, 1, 1, 0]


@pytest.mark.parametrize("vector", [[0, 2, 1], [0, True, 1], [0, 0.5, 1], []])
def test_not_a_bit_fails(vector):
    with pytest.raises(FingerprintError):
        states.weight_pct([vector])


# the three figures of a set of chips


def test_figures_by_hand():
    a1 = ones_at(*range(32))          # 32 ones
    a2 = ones_at(*range(31), 40)      # bit 31 lost, bit 40 gained: 2 of 64
    b1 = ones_at(*range(16, 48))      # 32 ones, differs from a1 in bits 0..15 and 32..47
    b2 = list(b1)
    found = states.figures({"a": [a1, a2], "b": [b1, b2]})
    assert found["hw_pct"] == 50.0
    assert found["hd_inter_pct"] == 50.0
    assert found["hd_intra_pct"] == pytest.approx((2 / 64 * 100 + 0) / 2)


def test_figures_do_not_depend_on_chip_order():
    a = [ones_at(0, 1, 2), ones_at(0, 1)]
    b = [ones_at(60, 61), ones_at(60, 61, 62, 63)]
    one = states.figures({"a": a, "b": b})
    other = states.figures({"a": b, "b": a})
    assert one == other
    assert one["hd_intra_pct"] == pytest.approx((1 / 64 + 2 / 64) * 100 / 2)


def test_inter_distance_over_every_pair():
    chips = {"a": [[0] * 4, [0] * 4], "b": [[1] * 4, [1] * 4], "c": [[1, 1, 0, 0], [1, 1, 0, 0]]}
    # pairs ab 100, ac 50, bc 50
    assert states.figures(chips)["hd_inter_pct"] == pytest.approx(200 / 3)


@pytest.mark.parametrize("chips, message", [
    ({"a": [[0] * N, [0] * N]}, "at least two"),
    ({"a": [[0] * N], "b": [[0] * N, [0] * N]}, "two power-ups"),
    ({"a": [[0] * N, [0] * N], "b": [[0] * 63, [0] * 63]}, "unequal lengths"),
])
def test_figures_refuse(chips, message):
    with pytest.raises(FingerprintError, match=message):
        states.figures(chips)


# bits from node voltages


def test_bits_follow_the_higher_node():
    assert states.bits_from_voltages([1.0, 0.0], [0.0, 1.0], 1.0) == [1, 0]


@pytest.mark.parametrize("split, resolved", [(0.2 - 1e-6, False), (0.2 + 1e-6, True)])
@pytest.mark.parametrize("first", [0, 1])
def test_unresolved_just_either_side_of_the_limit(split, resolved, first):
    q = [1.0, 1.0]
    qb = [0.0, 0.0]
    q[first] = 0.5 + split / 2
    qb[first] = 0.5 - split / 2
    if resolved:
        assert states.bits_from_voltages(q, qb, 1.0) == [1, 1]
    else:
        with pytest.raises(FingerprintError, match=f"bit {first}"):
            states.bits_from_voltages(q, qb, 1.0)


def test_unresolved_scales_with_vdda():
    # 0.25 V apart is resolved at 1.0 V and not at 1.5 V
    assert states.bits_from_voltages([0.75], [0.5], 1.0) == [1]
    with pytest.raises(FingerprintError):
        states.bits_from_voltages([0.75], [0.5], 1.5)


# exported states


def write_state(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def good_lines(bits=4):
    return ["vdda 1.0", "a q " + " ".join(["1.0"] * bits), "a qb " + " ".join(["0.0"] * bits),
            "b q " + " ".join(["0.0"] * bits), "b qb " + " ".join(["1.0"] * bits)]


def test_read_state(tmp_path):
    path = write_state(tmp_path / "s.txt", good_lines())
    assert states.read_state(path, ("a", "b"), 4) == {"a": [1] * 4, "b": [0] * 4}


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "no vdda"),
    (lambda lines: lines[:-1], "no line for b qb"),
    (lambda lines: lines + [lines[1]], "given twice"),
    (lambda lines: lines + ["vdda 1.0"], "one line"),
    (lambda lines: [lines[0], lines[1].replace("1.0", "1.O", 1)] + lines[2:], "not a number"),
    (lambda lines: [lines[0], lines[1].replace("1.0", "nan", 1)] + lines[2:], "not finite"),
    (lambda lines: [lines[0], lines[1] + " 1.0"] + lines[2:], "5 voltages where 4"),
    (lambda lines: [lines[0], lines[1].rsplit(" ", 1)[0]] + lines[2:], "3 voltages where 4"),
    (lambda lines: lines + ["c q 1 1 1 1"], "unexpected line"),
    (lambda lines: ["vdda one"] + lines[1:], "not a number"),
    (lambda lines: [lines[0], "a q 0.1 1.0 1.0 1.0"] + lines[2:], "unresolved"),
])
def test_bad_state_fails(tmp_path, edit, message):
    path = write_state(tmp_path / "s.txt", edit(good_lines()))
    with pytest.raises(FingerprintError, match=message):
        states.read_state(path, ("a", "b"), 4)


def test_missing_state_fails(tmp_path):
    with pytest.raises(FingerprintError, match="cannot read"):
        states.read_state(tmp_path / "none.txt", ("a", "b"), 4)
