"""Merge the fingers of extracted transistors"""
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def device(line, where):
    """Split a MOS line into name, nets, model and parameters, or return None for other lines."""
    fields = line.split()
    models = [k for k, field in enumerate(fields) if field in MOS_MODELS]
    if not models:
        return None
    if models != [5] or not fields[0][0] in "xX":
        raise NetlistError(f"{where}: a transistor needs four nets before its model: {line}")
    params = {}
    for field in fields[6:]:
        key, sep, text = field.partition("=")
        if not sep or not key or key.lower() in params:
            raise NetlistError(f"{where}: bad parameter '{field}'")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: transistor without {key}")
    if params.get("ng", "1") != "1":
        raise NetlistError(f"{where}: transistor already has fingers (ng={params['ng']})")
    return fields[0], fields[1:5], fields[5], params


def format_length(meters, unit, scale):
    return f"{meters / scale:.6g}{unit}"


def merge(lines):
    """Return the merged lines and the transistor counts before and after."""
    out = []
    groups = {}
    order = []
    before = 0
    joined = []

    # join continuation lines
    for number, raw in enumerate(lines, 1):
        text = raw.rstrip("\n")
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
        else:
            joined.append((number, text))

    # group transistors by model, length, nets and other parameters
    for number, text in joined:
        where = f"line {number}"
        stripped = text.strip()
        if not stripped or stripped[0] in "*.":
            out.append(("text", text))
            continue
        if stripped[0] not in "xXcCrR":
            raise NetlistError(f"{where}: unknown element: {text}")
        parsed = device(stripped, where)
        if parsed is None:
            if len(stripped.split()) < 4:
                raise NetlistError(f"{where}: element with too few fields: {text}")
            out.append(("text", text))
            continue
        before += 1
        name, (drain, gate, source, bulk), model, params = parsed
        length = value(params["l"], where)
        width = value(params["w"], where)
        count = value(params.get("m", "1"), where)
        if count < 1 or count != int(count):
            raise NetlistError(f"{where}: m={params['m']} is no whole count")
        others = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("w", "l", "m", "ng")))
        key = (model, round(length * 1e12), round(width * 1e12), gate, bulk, frozenset((drain, source)), others)
        sums = {k: count * value(params[k], where) if k in params else 0.0 for k in SUMMED}
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "w": params["w"], "l": params["l"], "others": others, "m": 0,
                           **{k: 0.0 for k in SUMMED}}
            order.append(key)
            out.append(("mos", key))
        group = groups[key]
        if drain != group["drain"]:
            sums["ad"], sums["as"] = sums["as"], sums["ad"]
            sums["pd"], sums["ps"] = sums["ps"], sums["pd"]
        for k in SUMMED:
            group[k] += sums[k]
        group["m"] += int(count)

    # write each group as one transistor. The finger width stays and m carries the count, which
    # simulates exactly as the separate fingers. One device of summed width and ng fingers does
    # not: the model takes its nf otherwise, and op-amp 1 read 12 % more UGF that way.
    lines_out = []
    for kind, item in out:
        if kind == "text":
            lines_out.append(item)
            continue
        g = groups[item]
        m = g["m"]
        params = [f"w={g['w']}", f"l={g['l']}",
                  f"ad={format_length(g['ad'] / m, 'p', 1e-12)}", f"as={format_length(g['as'] / m, 'p', 1e-12)}",
                  f"pd={format_length(g['pd'] / m, 'u', 1e-6)}", f"ps={format_length(g['ps'] / m, 'u', 1e-6)}",
                  f"m={m}"]
        params += [f"{k}={v}" for k, v in g["others"]]
        lines_out.append(" ".join([g["name"], g["drain"], g["gate"], g["source"], g["bulk"], g["model"]] + params))
    return lines_out, before, len(order)


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    try:
        merged, before, after = merge(lines)
    except NetlistError as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    if before == 0:
        sys.exit(f"merge_fingers: {source}: no transistor found")
    with open(target, "w") as handle:
        handle.write(f"* generated by layout/merge_fingers.py from {source}: parallel fingers merged\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {source}: {before} transistors merged into {after}, written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    main(sys.argv[1], sys.argv[2])
