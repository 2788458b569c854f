# ----------------------------------------------------------------------------
# test_merge_extracted.py  Tests of the merge of extracted netlists
# ----------------------------------------------------------------------------

import importlib.util
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_extracted.py"
CASES = ROOT / "tests" / "cases" / "merge"

spec = importlib.util.spec_from_file_location("merge_extracted", SCRIPT)
merge_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_extracted)

# Drawn leaf cells, each merged by `make layout` into build/merged/
LEAVES = ["relax_core", "bandgap_amp", "bandgap_core", "ctat_ota", "ctat_core", "curvature"]


def devices(text):
    return [merge_extracted.parse_device(line, 0) for line in text.splitlines() if line[:1] in "Xx"]


def net_capacitance(text):
    totals = {}
    for line in text.splitlines():
        if line[:1] in "Cc":
            _, first, second, value = line.split()
            for net in (first, second):
                totals[net] = totals.get(net, 0.0) + float(value)
    return totals


# ----------------------------------------------------------------------------
# Known netlist
# ----------------------------------------------------------------------------

def test_parallel_fingers_become_one_device():
    merged, read = merge_extracted.merge((CASES / "fingers.spice").read_text())
    assert read == 10
    found = devices(merged)
    assert len(found) == 6
    fingers = [device for device in found if device["count"] == 4]
    assert len(fingers) == 1
    assert fingers[0]["parameters"]["w"] == 2
    assert fingers[0]["parameters"]["ad"] == pytest.approx(1.0)
    assert fingers[0]["parameters"]["as"] == pytest.approx(2.5)
    assert fingers[0]["parameters"]["pd"] == pytest.approx(4.0)
    assert fingers[0]["parameters"]["ps"] == pytest.approx(7.0)


def test_other_sizes_and_nets_stay_apart():
    merged, _ = merge_extracted.merge((CASES / "fingers.spice").read_text())
    found = devices(merged)
    singles = [device for device in found if "fet" in device["model"] and device["count"] == 1]
    assert sorted(device["name"] for device in singles) == ["X4", "X5"]
    resistors = [device for device in found if "res_" in device["model"]]
    assert [device["count"] for device in resistors] == [1, 1]
    capacitors = [device for device in found if "cap_" in device["model"]]
    assert [device["count"] for device in capacitors] == [2]


def test_every_merged_device_has_mult_equal_to_m():
    merged, _ = merge_extracted.merge((CASES / "fingers.spice").read_text())
    for line in merged.splitlines():
        if line[:1] in "Xx" and " m=" in line:
            count = re.search(r" m=(\d+)", line).group(1)
            assert re.search(r" mult=(\d+)", line).group(1) == count


def test_wiring_capacitance_is_kept():
    text = (CASES / "fingers.spice").read_text()
    merged, _ = merge_extracted.merge(text)
    assert net_capacitance(merged) == net_capacitance(text)
    assert net_capacitance(merged)["OUT"] == pytest.approx(1.75e-15)


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["no_ends.spice", "garbled.spice", "unequal_counts.spice"])
def test_broken_netlist_fails(case, tmp_path):
    with pytest.raises(merge_extracted.MergeError):
        merge_extracted.merge((CASES / case).read_text())
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0


# ----------------------------------------------------------------------------
# Drawn leaf cells
# ----------------------------------------------------------------------------
# A dummy has every terminal but the body on one net.

def is_dummy(device):
    nodes = device["nodes"][:3] if "fet" in device["model"] else device["nodes"]
    return len(set(nodes)) == 1 or ("pnp" in device["model"] and set(nodes) == {"VSSA"})


def subcircuits():
    found = {}
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        name, body = None, []
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name, body = words[1], []
            elif words[0].lower() == ".ends":
                found[name] = body
                name = None
            elif name:
                body.append(line.split("$")[0])
    return found


def size_key(model, parameters):
    """Device kind and length, and the amount that adds up in parallel."""
    if "fet" in model:
        return (model, parameters["l"]), parameters["w"]
    if "cap_" in model:
        return (model,), parameters["w"] * parameters["l"]
    if "res_" in model:
        return (model, parameters["l"]), 1.0
    return (model,), 1.0


def schematic_sizes(cell, library, scale=1, totals=None, counts=None):
    """Kit devices of a schematic cell, flattened: summed widths, areas or units, and instances."""
    totals = {} if totals is None else totals
    counts = [0] if counts is None else counts
    parameters = {}
    for line in library[cell]:
        if line.split()[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*([\w.]+)", line):
                parameters[name] = value
            continue
        line = re.sub(r"\{(\w+)\}", lambda match: parameters[match.group(1)], line)
        words = line.split()
        values = {key.lower(): float(value) for key, value in (word.split("=") for word in words if "=" in word)}
        count = int(values.pop("m", 1))
        values.pop("mult", None)
        model = [word for word in words[1:] if "=" not in word][-1]
        if model in library:
            schematic_sizes(model, library, scale * count, totals, counts)
            continue
        key, amount = size_key(model, values)
        totals[key] = totals.get(key, 0.0) + amount * count * scale
        counts[0] += scale
    return totals, counts[0]


def merged_sizes(text):
    totals, count = {}, 0
    for device in devices(text):
        if is_dummy(device):
            continue
        key, amount = size_key(device["model"], device["parameters"])
        totals[key] = totals.get(key, 0.0) + amount * device["count"]
        count += 1
    return totals, count


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_sizes_match_schematic(cell):
    merged = ROOT / "build" / "merged" / f"{cell}.spice"
    assert merged.exists(), f"{merged} is missing; run make layout"
    drawn, drawn_count = merged_sizes(merged.read_text())
    written, written_count = schematic_sizes(cell, subcircuits())
    assert set(drawn) == set(written)
    for key, value in written.items():
        assert drawn[key] == pytest.approx(value, rel=1e-6), key

    # no more instances than the schematic, so the benches cost no more
    assert drawn_count <= written_count


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_merge_keeps_extracted_capacitance(cell):
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    merged = ROOT / "build" / "merged" / f"{cell}.spice"
    assert extracted.exists() and merged.exists(), "run make layout"
    original = net_capacitance(extracted.read_text())
    kept = net_capacitance(merged.read_text())
    assert set(kept) == set(original)
    for net, value in original.items():
        assert kept[net] == pytest.approx(value, rel=0.01)


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_merged_devices_carry_mult(cell):
    merged = ROOT / "build" / "merged" / f"{cell}.spice"
    assert merged.exists(), f"{merged} is missing; run make layout"
    for line in merged.read_text().splitlines():
        if line[:1] in "Xx":
            words = dict(word.split("=") for word in line.split() if "=" in word)
            assert words.get("m") == words.get("mult"), line
