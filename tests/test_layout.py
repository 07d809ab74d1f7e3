"""Array layout script tests."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "icemargin_array.py"
DECK_SCRIPT = ROOT / "layout" / "array_read.py"
COUPLING_SCRIPT = ROOT / "layout" / "bitline_coupling.py"
CASES = ROOT / "tests" / "cases" / "layout"
PORTS = ([f"BL{c}" for c in range(16)] + [f"BLB{c}" for c in range(16)]
         + [f"WL{r}" for r in range(16)] + ["RWL", "RBL", "VDD", "VSSA", "VSS"])
METALS = {(68, 5): (68, 20), (69, 5): (69, 20)}
MET2 = (69, 20)


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw(path, *options):
    print(f"drawing {path.name} {' '.join(options)}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def top_cell(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


@pytest.fixture(scope="module")
def array_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "icemargin_array.gds"
    assert draw(path).returncode == 0
    return path


# port labels

def test_every_port_is_labelled_on_metal(array_gds):
    layout, top = top_cell(array_gds)
    assert top.name == "icemargin_array"
    found = {}
    for label_layer, drawing_layer in METALS.items():
        metal = db.Region(top.begin_shapes_rec(layout.layer(*drawing_layer)))
        for shape in top.shapes(layout.layer(*label_layer)).each():
            if shape.is_text():
                point = shape.text.trans.disp
                on_metal = not metal.interacting(db.Region(db.Box(point - db.Vector(1, 1), point + db.Vector(1, 1)))).is_empty()
                found[shape.text.string] = on_metal
    print(f"{len(found)} labels on metal layers in the top cell")
    missing = [port for port in PORTS if port not in found]
    floating = [port for port in PORTS if port in found and not found[port]]
    assert not missing, f"ports without a label: {missing}"
    assert not floating, f"port labels off their metal: {floating}"


def cell_counts(layout, top):
    counts = {}
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name
        counts[name] = counts.get(name, 0) + 1
    print(counts)
    return counts


def test_array_holds_every_cell(array_gds):
    replica_on_rwl = load(ROOT / "spice" / "icemargin_array.py", "schematic").REPLICA_ON_RWL
    layout, top = top_cell(array_gds)
    assert cell_counts(layout, top) == {"icemargin_bitcell": 256, "icemargin_bitcell_dummy": 16,
                                        "icemargin_bitcell_replica_rwl": replica_on_rwl,
                                        "icemargin_bitcell_replica_off": 16 - replica_on_rwl}


@pytest.mark.parametrize("replica_on_rwl", [4, 8])
def test_replica_bits_follow_the_schematic(replica_on_rwl):
    script = load(SCRIPT, "array_layout")
    script.REPLICA_ON_RWL = replica_on_rwl
    print(f"drawing the array with {replica_on_rwl} replica bits on RWL")
    layout = db.Layout()
    layout.dbu = 0.001
    top, _ = script.draw_array(layout, 2)
    counts = cell_counts(layout, top)
    assert counts["icemargin_bitcell_replica_rwl"] == replica_on_rwl
    assert counts["icemargin_bitcell_replica_off"] == 16 - replica_on_rwl


# shields

def test_every_column_edge_has_a_shield(array_gds):
    layout, top = top_cell(array_gds)
    script = load(SCRIPT, "array_layout")
    metal = db.Region(top.begin_shapes_rec(layout.layer(*MET2))).merged()
    span = 15 * script.Frame(2).height
    missing = []
    for edge in range(17):
        x = int(round(edge * script.WIDTH * 1000))
        probe = db.Region(db.Box(x - 60, 0, x + 60, int(span * 1000)))
        if (probe - metal).area() > 0:
            missing.append(edge)
    print(f"column edges without a full-height shield: {missing}")
    assert not missing


# finger options

def test_two_finger_cell_is_larger(tmp_path):
    two, one = tmp_path / "two.gds", tmp_path / "one.gds"
    assert draw(two, "--cell-only", "--fingers", "2").returncode == 0
    assert draw(one, "--cell-only", "--fingers", "1").returncode == 0
    boxes = []
    for path in (two, one):
        layout, top = top_cell(path)
        boxes.append(top.dbbox())
    areas = [b.width() * b.height() for b in boxes]
    print(f"outlines: two fingers {areas[0]:.2f} um2, one finger {areas[1]:.2f} um2")
    assert boxes[0].width() == pytest.approx(boxes[1].width())
    assert areas[0] > 1.1 * areas[1]


@pytest.mark.parametrize("option", [["--fingers", "3"], ["--fingers", "two"], ["--cells", "4"]])
def test_bad_option_fails(tmp_path, option):
    path = tmp_path / "bad.gds"
    result = draw(path, *option)
    assert result.returncode != 0
    assert not path.exists()


# read deck

def test_read_deck_matches_its_generator():
    print(f"running {DECK_SCRIPT.name} --check")
    result = subprocess.run([sys.executable, str(DECK_SCRIPT), "--check"], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0


# bitline coupling

def coupling(*arguments):
    print(f"running {COUPLING_SCRIPT.name} {' '.join(str(a) for a in arguments)}")
    result = subprocess.run([sys.executable, str(COUPLING_SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def shares(stdout):
    rows = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0].startswith(("BL", "RBL")):
            rows[fields[0]] = (float(fields[1]), fields[2], float(fields[3]), float(fields[4]))
    return rows


def worst(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("bitline_coupling_max_pct = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


@pytest.mark.parametrize("case, expected, largest", [
    ("coupling_known.spice",
     {"BL0": ("BLB1", 10.0), "BLB0": ("BLB1", 20.0), "BL1": ("RBL", 30.0), "BLB1": ("BLB0", 20.0), "RBL": ("BL1", 15.0)},
     30.0),
    ("coupling_swapped.spice",
     {"BL0": ("BL1", 10.0), "BLB0": ("BLB1", 35.0), "BL1": ("RBL", 20.0), "BLB1": ("BLB0", 17.5), "RBL": ("BL1", 20.0)},
     35.0),
])
def test_coupling_known_shares(case, expected, largest):
    result = coupling(CASES / case)
    assert result.returncode == 0
    rows = shares(result.stdout)
    assert set(rows) == set(expected)
    for net, (other, share) in expected.items():
        assert rows[net][1] == other, net
        assert rows[net][3] == pytest.approx(share, abs=0.01), net
    assert worst(result.stdout) == pytest.approx(largest, abs=0.01)


def test_coupling_sums_both_orders_and_skips_other_subcircuits():
    rows = shares(coupling(CASES / "coupling_known.spice").stdout)
    assert rows["BLB0"][0] == pytest.approx(10.0, abs=0.001)
    assert rows["BLB0"][2] == pytest.approx(2.0, abs=0.001)
    assert rows["RBL"][0] == pytest.approx(20.0, abs=0.001)


@pytest.mark.parametrize("case, message", [
    ("coupling_garbled.spice", "cannot read capacitor line"),
    ("coupling_bad_value.spice", "cannot read capacitor value"),
    ("coupling_no_bitlines.spice", "no bitline nets"),
    ("coupling_no_rbl.spice", "missing from the netlist: RBL"),
    ("no_such_netlist.spice", "cannot read netlist"),
])
def test_coupling_bad_input_fails(case, message):
    result = coupling(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "bitline_coupling_max_pct" not in result.stdout
