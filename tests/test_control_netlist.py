"""Control netlist writer tests."""
import os
import re
from pathlib import Path

import pytest

from icemargin.control_netlist import NetlistError, build_netlist, kit_cell_library, read_cell_library, read_spef

ROOT = Path(__file__).resolve().parent.parent
CASES = Path("tests/cases/control")
TINY_PORTS = ["CLK", "D0", "D1", "Q1", "Q2", "QN", "ONE"]


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def tiny(json_name="tiny.json", library=CASES / "cells.spice", ports=TINY_PORTS):
    print(f"converting {json_name} with {Path(library).name}")
    return build_netlist(CASES / json_name, top="tiny", port_order=ports, cell_library=library)


def instances(text):
    body = text.split(".ends", 1)[0]
    return [line for line in body.splitlines() if line.startswith("x")]


# known netlist

def test_tiny_netlist_matches_exactly():
    expected = (CASES / "tiny.spice").read_text()
    assert tiny() == expected


def test_tiny_instances_follow_cell_port_order():
    lines = instances(tiny())
    assert "xd_n_inv_1 D0 VSS VSS VDD VDD d_n sky130_fd_sc_hd__inv_1" in lines
    assert "xu_q1 CLK d_n VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfxtp_1" in lines
    assert "xQ2_dfxtp_1 CLK D1 VSS VSS VDD VDD Q2 sky130_fd_sc_hd__dfxtp_1" in lines
    assert "xQN_inv_1 Q2 VSS VSS VDD VDD QN sky130_fd_sc_hd__inv_1" in lines
    assert "xtie_0 VSS VSS VDD VDD ONE ONE_tie_spare sky130_fd_sc_hd__conb_1" in lines


def test_subckt_line_puts_supplies_last():
    header = [line for line in tiny().splitlines() if line.startswith(".subckt tiny")]
    assert header == [".subckt tiny CLK D0 D1 Q1 Q2 QN ONE VDD VSS"]


def test_kit_library_gives_the_same_pin_order():
    library = kit_cell_library()
    print(f"reading {library}")
    text = tiny(library=library)
    assert instances(text) == instances(tiny())

    # the appended cells are the kit's own text
    kit = read_cell_library(library)
    for cell in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__conb_1"):
        assert kit[cell][1] in text
        assert text.count(f".subckt {cell} ") == 1


def test_every_used_cell_is_appended_once():
    text = tiny()
    used = {line.split()[-1] for line in instances(text)}
    defined = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert sorted(defined) == sorted(used | {"tiny"})


# inputs that must fail

def test_cell_missing_from_library_fails():
    with pytest.raises(NetlistError, match="sky130_fd_sc_hd__nand2_1"):
        tiny("missing_cell.json")


def test_garbled_json_fails():
    with pytest.raises(NetlistError, match="cannot read Yosys JSON"):
        tiny("garbled.json")


def test_missing_json_fails():
    with pytest.raises(NetlistError, match="cannot read Yosys JSON"):
        tiny("absent.json")


def test_cell_driving_an_input_fails():
    with pytest.raises(NetlistError, match="drives input port D0"):
        tiny("drives_input.json")


def test_port_order_mismatch_fails():
    with pytest.raises(NetlistError, match="missing \\['Q3'\\]"):
        tiny(ports=TINY_PORTS + ["Q3"])


def test_missing_cell_library_fails():
    with pytest.raises(NetlistError, match="cannot read cell library"):
        tiny(library=CASES / "absent.spice")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NetlistError, match="PDK_ROOT"):
        kit_cell_library()


# extracted wire loads

TINY_LOADS = {"CLK": "3.1000f", "D0": "1.2000f", "D1": "0.7000f", "Q1": "2.1000f", "Q2": "0.5000f",
              "QN": "0.9000f", "d_n": "0.4000f"}


def wire_loads(text):
    body = text.split(".ends", 1)[0]
    return {line.split()[1]: line.split()[3] for line in body.splitlines() if line.startswith("cwire_")}


def with_loads(spef):
    print(f"adding wire loads from {spef}")
    return build_netlist(CASES / "tiny.json", top="tiny", port_order=TINY_PORTS,
                         cell_library=CASES / "cells.spice", spef_path=CASES / spef)


def test_every_net_gets_its_extracted_load():
    assert wire_loads(with_loads("tiny.spef")) == TINY_LOADS


def test_femtofarad_units_give_the_same_loads():
    assert wire_loads(with_loads("tiny_ff.spef")) == TINY_LOADS


def test_loads_go_to_vss_and_cells_stay_as_they_were():
    text = with_loads("tiny.spef")
    assert "cwire_d_n d_n VSS 0.4000f" in text
    assert instances(text) == instances(tiny())
    assert "OpenROAD's extraction" in text


def test_netlist_without_parasitics_has_no_wire_loads():
    assert wire_loads(tiny()) == {}


def test_spef_reader_sums_coupling_into_the_total():
    caps = read_spef(CASES / "tiny.spef")
    assert caps["CLK"] == pytest.approx(3.1e-15)
    assert caps["D[1]"] == pytest.approx(0.7e-15)
    assert len(caps) == 7


def test_truncated_parasitics_fail():
    with pytest.raises(NetlistError, match="has no \\*END"):
        with_loads("truncated.spef")


def test_garbled_parasitics_fail():
    with pytest.raises(NetlistError, match="cannot read capacitor"):
        with_loads("garbled.spef")


def test_total_that_disagrees_with_its_capacitors_fails():
    with pytest.raises(NetlistError, match="net QN totals"):
        with_loads("wrong_total.spef")


def test_net_with_no_extracted_load_fails():
    with pytest.raises(NetlistError, match="no extracted load for net d_n"):
        with_loads("no_load.spef")


def test_extracted_net_missing_from_the_netlist_fails():
    with pytest.raises(NetlistError, match="lacks: stray"):
        with_loads("extra_net.spef")


def test_missing_parasitics_fail():
    with pytest.raises(NetlistError, match="cannot read parasitics"):
        with_loads("absent.spef")


def test_open_input_still_fails():
    with pytest.raises(NetlistError, match="leaves pin A unconnected"):
        tiny("open_input.json")
