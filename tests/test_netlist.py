# ============================================================================
# test_netlist.py   The IP's top netlist resolves to kit devices and cells
# ============================================================================
import glob
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.I)


def cards(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in Path(path).read_text(errors="replace").splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(paths):
    """Ports and body of every subcircuit in paths."""
    found = {}
    for path in paths:
        body = None
        for card in cards(path):
            match = SUBCKT.match(card)
            if match:
                name = match.group(1).lower()
                ports = [word for word in match.group(2).split() if "=" not in word]
                body = found[name] = {"ports": ports, "cards": [], "file": str(path)}
            elif card.lower().startswith(".ends"):
                body = None
            elif body is not None:
                body["cards"].append(card)
    return found


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's cells and devices cannot be read")
    path = Path(root, "ihp-sg13g2", *parts)
    if not path.exists():
        pytest.fail(f"{path} is missing")
    return path


@pytest.fixture(scope="module")
def library():
    own = subcircuits(sorted(glob.glob(str(ROOT / "ip" / "*.spice"))))
    cells = subcircuits([kit_path("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")])
    devices = subcircuits(sorted(glob.glob(str(kit_path("libs.tech/ngspice/models") / "*.lib"))))
    return own, cells, devices


def instances(body):
    """(name, nodes, subcircuit) of each X card."""
    for card in body["cards"]:
        if card[0].lower() == "x":
            words = [word for word in card.split() if "=" not in word]
            yield words[0], words[1:-1], words[-1].lower()


def walk(name, own, cells, devices, seen):
    """Every subcircuit reached from name, with each instance's port count checked."""
    body = own.get(name) or cells.get(name) or devices.get(name)
    assert body is not None, f"subcircuit {name} is defined nowhere"
    if name in seen or name not in own:
        return
    seen.add(name)
    for card in body["cards"]:
        assert card[0].lower() != "a", f"{name} holds the XSPICE device '{card}'"
        assert "d_cosim" not in card.lower(), f"{name} holds a d_cosim model"
    for instance, nodes, child in instances(body):
        target = own.get(child) or cells.get(child) or devices.get(child)
        assert target is not None, f"{name}.{instance} instances unknown {child}"
        assert len(nodes) == len(target["ports"]), (
            f"{name}.{instance}: {len(nodes)} nodes for {child}'s {len(target['ports'])} ports")
        walk(child, own, cells, devices, seen)


def test_ifbpf_resolves_to_kit_devices_and_cells(library):
    own, cells, devices = library
    seen = set()
    walk("ifbpf", own, cells, devices, seen)
    assert {"ifbpf_analog", "tune_ctrl", "gmc_core", "pfd"} <= seen


def test_ifbpf_instances_the_controller_of_kit_cells(library):
    own, _, _ = library
    children = [child for _, _, child in instances(own["ifbpf"])]
    assert sorted(children) == ["ifbpf_analog", "tune_ctrl"]
    assert "tune_ctrl_cosim" not in own


def test_walk_refuses_a_wrong_port_count_and_xspice(library):
    own, cells, devices = library
    broken = dict(own)
    broken["top"] = {"ports": ["a"], "cards": ["x1 a b vdd sg13g2_inv_1"], "file": "case"}
    with pytest.raises(AssertionError, match="3 nodes"):
        walk("top", broken, cells, devices, set())
    broken["top"] = {"ports": ["a"], "cards": ["a1 [a] [b] bridge"], "file": "case"}
    with pytest.raises(AssertionError, match="XSPICE"):
        walk("top", broken, cells, devices, set())
    broken["top"] = {"ports": ["a"], "cards": ["x1 a b missing_cell"], "file": "case"}
    with pytest.raises(AssertionError, match="unknown missing_cell"):
        walk("top", broken, cells, devices, set())
