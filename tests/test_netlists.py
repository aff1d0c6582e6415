"""The netlists of the leaf schematics hold the devices and nets of their committed device lists."""
from pathlib import Path

import pytest

from device_list import differences, read_list, read_netlist

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["bias_gen", "qvco_core", "lo_buffer", "phase_detector", "comparator", "trim_dac"]


@pytest.mark.parametrize("cell", CELLS)
def test_same_circuit(cell):
    netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert netlist.exists(), f"{netlist} is missing: make netlists"
    found = differences(read_list(ROOT / "tests" / "cases" / "devices" / f"{cell}.txt"),
                        read_netlist(netlist))
    assert not found, "\n".join(found[:20])


def test_renamed_inner_net_passes():
    ports = ["a", "b"]
    reference = (ports, {"XR1": (["a", "n1"], ["rppd"]), "XR2": (["n1", "b"], ["rppd"])})
    renamed = (ports, {"XR1": (["a", "net7"], ["rppd"]), "XR2": (["net7", "b"], ["rppd"])})
    assert differences(reference, renamed) == []


def test_split_net_fails():
    ports = ["a", "b"]
    reference = (ports, {"XR1": (["a", "n1"], ["rppd"]), "XR2": (["n1", "b"], ["rppd"])})
    split = (ports, {"XR1": (["a", "n1"], ["rppd"]), "XR2": (["n2", "b"], ["rppd"])})
    assert differences(reference, split)


def test_inner_net_on_a_port_fails():
    ports = ["a", "b"]
    reference = (ports, {"XR1": (["a", "n1"], ["rppd"]), "XR2": (["n1", "b"], ["rppd"])})
    shorted = (ports, {"XR1": (["a", "b"], ["rppd"]), "XR2": (["b", "b"], ["rppd"])})
    assert differences(reference, shorted)
