import argparse
import re
import sys
from collections import OrderedDict

DIFFUSION = ("as", "ad", "ps", "pd")
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SIZES = ("w", "l") + DIFFUSION
VALUE = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?([a-zA-Z]*)$")
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(Exception):
    pass


def number(text):
    match = VALUE.match(text)
    if not match:
        raise MergeError(f"{text!r} is not a number")
    suffix = match.group(3).lower()
    if suffix not in SUFFIX:
        raise MergeError(f"{text!r} has an unknown suffix")
    return float(match.group(1) + (match.group(2) or "")) * SUFFIX[suffix]


def logical_lines(text):
    """Joins continuation lines and drops comments and blank lines."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {number_}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number_, line))
    return lines


def parse_device(number_, line):
    """Splits an 'X... d g s b model key=value ...' line into nodes, model and parameters."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    pairs = [word for word in words if "=" in word]
    if len(positional) != 6 or words[:6] != positional:
        raise MergeError(f"line {number_}: expected 'name d g s b model key=value ...': {line}")
    parameters = OrderedDict()
    for pair in pairs:
        key, _, value = pair.partition("=")
        if not key or not value:
            raise MergeError(f"line {number_}: can't read {pair!r}")
        parameters[key.lower()] = value
    for key in SIZES:
        if key not in parameters:
            raise MergeError(f"line {number_}: {positional[0]} has no {key}")
    for key in SIZES:
        if number(parameters[key]) <= 0:
            raise MergeError(f"line {number_}: {positional[0]} has {key}={parameters[key]}, so its finger has no diffusion")
    if number(parameters.get("m", "1")) != 1 or number(parameters.get("ng", "1")) != 1:
        raise MergeError(f"line {number_}: {positional[0]} is not a single finger")
    return positional[0], positional[1:5], positional[5], parameters


def oriented(nodes, parameters):
    """Puts the lower-named end first, with its own area and perimeter."""
    drain, gate, source, bulk = nodes
    if drain <= source:
        return nodes, parameters
    swapped = OrderedDict(parameters)
    for one, other in (("as", "ad"), ("ps", "pd")):
        swapped[one], swapped[other] = parameters[other], parameters[one]
    return [source, gate, drain, bulk], swapped


def group_key(nodes, model, parameters):
    """Fingers on the same nets with the same gate join one instance whatever their diffusion, which differs
    only between the end fingers and the inner ones."""
    sizes = tuple(round(number(parameters[key]), 21) for key in ("w", "l"))
    others = tuple((key, value) for key, value in parameters.items() if key not in SIZES + ("m", "ng"))
    return (tuple(nodes), model, sizes, others)


def mean_diffusion(fingers):
    """Each side's area and perimeter of the joined instance, the mean over its fingers. The junctions are linear
    in area and perimeter, so m copies of the mean carry the fingers' sum."""
    return {key: f"{sum(number(parameters[key]) for parameters in fingers) / len(fingers):.6g}" for key in DIFFUSION}


def merge(text):
    output = []
    groups = OrderedDict()
    inside = False
    for number_, line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if inside:
                raise MergeError(f"line {number_}: nested .subckt")
            inside = True
            output.append(line)
            output.append(None)
        elif word == ".ends":
            if not inside:
                raise MergeError(f"line {number_}: .ends without .subckt")
            inside = False
            output.append(line)
        elif word.startswith("x") and not any(model in line.split() for model in MOS):
            # resistors, MIMs and HBTs are not fingers of a switch, so they pass unchanged
            if len([word for word in line.split() if "=" not in word]) < 3:
                raise MergeError(f"line {number_}: can't read: {line}")
            output.append(line)
        elif word.startswith("x"):
            name, nodes, model, parameters = parse_device(number_, line)
            nodes, parameters = oriented(nodes, parameters)
            key = group_key(nodes, model, parameters)
            if key not in groups:
                groups[key] = [name, nodes, model, parameters, []]
            groups[key][4].append(parameters)
        elif word[0] in "cr":
            words = line.split()
            if len(words) != 4:
                raise MergeError(f"line {number_}: can't read: {line}")
            number(words[3])
            output.append(line)
        else:
            raise MergeError(f"line {number_}: can't read: {line}")
    if inside:
        raise MergeError(".subckt without .ends")
    if None not in output:
        raise MergeError("no .subckt found")

    devices = []
    for name, nodes, model, parameters, fingers in groups.values():
        diffusion = mean_diffusion(fingers)
        words = [name] + nodes + [model]
        words += [f"{key}={diffusion.get(key, value)}" for key, value in parameters.items() if key != "m"]
        words.append(f"m={len(fingers)}")
        devices.append(" ".join(words))
    place = output.index(None)
    return "\n".join(output[:place] + devices + output[place + 1:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merges the parallel fingers of Magic's netlist on the same nets into m copies of one finger.")
    parser.add_argument("netlist", help="Magic's flat netlist, one device a finger")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as stream:
            merged = merge(stream.read())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as stream:
        stream.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
