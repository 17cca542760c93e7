"""Storage-net names on the extracted array."""

from collections import defaultdict
from pathlib import Path

import pytest

EXTRACTED = Path(__file__).resolve().parents[1] / "build/extracted/puf8x8.spice"
ROWS = COLS = 8


def read_devices(path):
    devices = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and len(fields) > 5 and "fet" in fields[5]:
            drain, gate, source, body = fields[1:5]
            devices.append((drain, gate, source, body, fields[5]))
    return devices


def load(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make extracted")
    found = read_devices(path)
    if not found:
        raise ValueError(f"{path} holds no devices")
    print(f"read {len(found)} devices from {path}")
    return found


@pytest.fixture(scope="module")
def devices():
    # LVS matches the array only up to the names of inner nets, so the labels are checked here
    return load(EXTRACTED)


def test_every_storage_net_reaches_its_own_bitline_through_its_own_wordline(devices):
    access = defaultdict(set)
    for drain, gate, source, _, model in devices:
        if model.endswith("nfet_01v8") and gate.startswith("WL"):
            access[drain].add((gate, source))
            access[source].add((gate, drain))
    for row in range(ROWS):
        for col in range(COLS):
            assert access[f"q_{row}_{col}"] == {(f"WL{row}", f"BL{col}")}
            assert access[f"qb_{row}_{col}"] == {(f"WL{row}", f"BLB{col}")}


def test_every_storage_pair_is_cross_coupled(devices):
    driven = defaultdict(set)
    for drain, gate, source, _, model in devices:
        for node in (drain, source):
            if node.startswith("q"):
                driven[node].add((gate, model.rsplit("_", 2)[-2]))
    for row in range(ROWS):
        for col in range(COLS):
            q, qb = f"q_{row}_{col}", f"qb_{row}_{col}"
            assert driven[q] == {(qb, "pfet"), (qb, "nfet"), (f"WL{row}", "nfet")}
            assert driven[qb] == {(q, "pfet"), (q, "nfet"), (f"WL{row}", "nfet")}


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "none.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt puf8x8 VDDA VSS\n.ends\n")
    with pytest.raises(ValueError, match="no devices"):
        load(empty)


def test_a_swapped_label_is_found(tmp_path, devices):
    # q_2_3 and q_2_4 exchanged, as a label placed on the wrong cell would
    text = EXTRACTED.read_text().replace("q_2_3 ", "SWAP ").replace("q_2_4 ", "q_2_3 ").replace("SWAP ", "q_2_4 ")
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text)
    with pytest.raises(AssertionError):
        test_every_storage_pair_is_cross_coupled(load(swapped))
