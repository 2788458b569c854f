# ----------------------------------------------------------------------------
# merge_extracted.py  Merge parallel units of an extracted netlist
# ----------------------------------------------------------------------------
# Magic extracts every drawn unit and finger as a device of its own. Devices
# of one model and size on the same nets are written back as one instance
# with m = mult = N, as the schematic writes them, so the kit's mismatch
# models still see N units and the transient benches keep the schematic's
# device count. Wiring capacitors pass through unchanged.

import re
import sys

JUNCTION = ("ad", "as", "pd", "ps")
COUNTS = ("m", "mult")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class MergeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def terminal_count(model):
    if "fet" in model:
        return 4
    if "pnp" in model or "npn" in model or "res_" in model:
        return 3
    if "cap_" in model:
        return 2
    raise MergeError(f"unknown device model {model!r}")


def parse_device(line, number):
    words = line.split()
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise MergeError(f"line {number}: no single kit model in {line.strip()!r}")
    position = models[0]
    model = words[position]
    nodes = words[1:position]
    if len(nodes) != terminal_count(model):
        raise MergeError(f"line {number}: {model} with {len(nodes)} terminals")
    parameters = {}
    for word in words[position + 1:]:
        if "=" not in word:
            raise MergeError(f"line {number}: parameter without a value: {word!r}")
        key, value = word.split("=", 1)
        if not NUMBER.match(value):
            raise MergeError(f"line {number}: {key} is not a number: {value!r}")
        parameters[key.lower()] = float(value)
    count = parameters.pop("m", 1.0)
    if parameters.pop("mult", count) != count:
        raise MergeError(f"line {number}: m and mult differ")
    if count != int(count) or count < 1:
        raise MergeError(f"line {number}: m = {count} is not a whole count")
    return {"name": words[0], "model": model, "nodes": nodes, "parameters": parameters, "count": int(count)}


def device_key(device):
    nodes = device["nodes"]
    if terminal_count(device["model"]) == 4:
        drain, gate, source, body = nodes
        terminals = (tuple(sorted((drain, source))), gate, body)
    else:
        terminals = tuple(nodes)
    sizes = tuple(sorted((key, value) for key, value in device["parameters"].items() if key not in JUNCTION))
    return device["model"], terminals, sizes


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def junction(member, first, key):
    """A member's junction value on the first device's drain or source side."""
    if terminal_count(member["model"]) == 4 and member["nodes"][0] != first["nodes"][0]:
        key = SWAPPED[key]
    return member["parameters"][key]


def format_value(value):
    return f"{value:.6g}"


def merge(text):
    """Return the merged netlist and the number of device lines read."""
    header, footer, devices, others = [], [], [], []
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise MergeError(f"line {number}: nested subcircuit")
            inside = True
            header.append(line)
        elif lower.startswith(".ends"):
            if not inside:
                raise MergeError(f"line {number}: .ends without .subckt")
            inside = False
            footer.append(line)
        elif not inside:
            if stripped and not stripped.startswith("*"):
                raise MergeError(f"line {number}: text outside the subcircuit: {stripped!r}")
            header.append(line)
        elif not stripped or stripped.startswith("*"):
            others.append(line)
        elif stripped[0] in "Xx":
            devices.append(parse_device(stripped, number))
        elif stripped[0] in "Cc":
            words = stripped.split()
            if len(words) != 4:
                raise MergeError(f"line {number}: capacitor without two nets and a value: {stripped!r}")
            others.append(line)
        else:
            raise MergeError(f"line {number}: unexpected element {stripped!r}")
    if inside or not footer or not any(line.strip().lower().startswith(".subckt") for line in header):
        raise MergeError("no complete .subckt ... .ends")
    if not devices:
        raise MergeError("no devices")

    groups = {}
    for device in devices:
        groups.setdefault(device_key(device), []).append(device)

    lines = []
    for members in groups.values():
        first = members[0]
        count = sum(member["count"] for member in members)
        parameters = dict(first["parameters"])
        for key in JUNCTION:
            if key in parameters:
                total = sum(junction(member, first, key) * member["count"] for member in members)
                parameters[key] = total / count
        words = [first["name"]] + first["nodes"] + [first["model"]]
        words += [f"{key}={format_value(value)}" for key, value in parameters.items()]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        lines.append(" ".join(words))
    return "\n".join(header + lines + others + footer) + "\n", len(devices)


def main(source, target):
    try:
        with open(source, encoding="utf-8") as handle:
            text = handle.read()
        merged, read = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_extracted: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w", encoding="utf-8") as handle:
        handle.write(merged)
    kept = sum(1 for line in merged.splitlines() if line[:1] in "Xx")
    print(f"{source}: {read} devices merged into {kept}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: merge_extracted.py EXTRACTED MERGED", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
