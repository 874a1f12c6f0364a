# ==============================================================================
# merge_fingers.py    parallel fingers of the extraction as one device
# ==============================================================================

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
SUMMED = ("w", "ad", "as", "pd", "ps")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def parse_device(line):
    """A MOS line as (name, nets, model, parameters)."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5:
        raise MergeError(f"a MOS line needs four nets and a model: {line}")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"no {key} in: {line}")
    return words[0], positional[:4], positional[4], parameters


def merge(lines):
    """Lines of a netlist with parallel MOS fingers merged, order kept."""
    merged = []
    groups = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() != "x" or not any(model in words for model in MODELS):
            merged.append(line)
            continue
        name, (drain, gate, source, body), model, parameters = parse_device(line)
        ends = tuple(sorted((drain, source)))
        key = (model, gate, body, ends, parameters["l"], parameters.get("pre_layout"))
        if key in groups:
            group = groups[key]
            for field in SUMMED:
                if field in parameters:
                    group["sums"][field] = group["sums"].get(field, 0.0) + number(parameters[field])
            group["fingers"] += 1
            continue
        group = {"name": name, "nets": (drain, gate, source, body), "model": model,
                 "parameters": parameters, "fingers": 1,
                 "sums": {field: number(parameters[field]) for field in SUMMED if field in parameters}}
        groups[key] = group
        merged.append(group)

    output = []
    for item in merged:
        if isinstance(item, str):
            output.append(item)
            continue
        fields = [item["name"], *item["nets"], item["model"]]
        for key, value in item["parameters"].items():
            if key in item["sums"]:
                value = f"{item['sums'][key]:.6g}"
            fields.append(f"{key}={value}")
        fields.append(f"ng={item['fingers']}")
        output.append(" ".join(fields) + "\n")
    return output


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED OUTPUT")
    try:
        with open(sys.argv[1]) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"{sys.argv[1]} holds no subcircuit")
        output = merge(lines)
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(sys.argv[2], "w") as handle:
        handle.writelines(output)
    before = sum(1 for line in lines if any(model in line for model in MODELS))
    after = sum(1 for line in output if any(model in line for model in MODELS))
    print(f"merge_fingers: {before} fingers into {after} devices")


if __name__ == "__main__":
    main()
