"""Gate lengths of sg13_hv devices against the 3.3 V rating (design review R10)."""

import re
import sys
from pathlib import Path

MIN_LENGTH = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
NUMBER = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)(m|u|n|p)?$", re.IGNORECASE)


class CheckError(ValueError):
    pass


def parse_value(text):
    match = NUMBER.match(text)
    if not match:
        raise CheckError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def logical_lines(path):
    """SPICE lines with continuations joined and comments removed, each with its first line number."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.split(";")[0].split("$ ")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1][1] += " " + text.lstrip()[1:]
        else:
            lines.append([number, text.strip()])
    return lines


def devices(path):
    """(subcircuit, instance, model, length, line) for every sg13_hv MOS in the file."""
    found = []
    subcircuit = None
    for number, text in logical_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuit = words[1]
            continue
        if keyword == ".ends":
            subcircuit = None
            continue
        models = [word for word in words if word.lower() in MIN_LENGTH]
        if not models or not keyword.startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        params = {key.lower(): value for key, value in params.items()}
        if "l" not in params:
            raise CheckError(f"{path}:{number}: {words[0]} has no l=")
        try:
            length = parse_value(params["l"])
        except CheckError as error:
            raise CheckError(f"{path}:{number}: {words[0]}: {error}") from error
        found.append((subcircuit, words[0], models[0].lower(), length, number))
    return found


def read_exceptions(path):
    """Lines of 'subcircuit instance reason'; a line without a reason is an error."""
    allowed = {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split(None, 2)
        if len(words) < 3:
            raise CheckError(f"{path}:{number}: needs subcircuit, instance and reason")
        allowed[(words[0], words[1])] = words[2]
    return allowed


def check(files, exceptions):
    """Messages for every device that is too short and not excepted, and for unused exceptions."""
    problems = []
    used = set()
    count = 0
    for path in files:
        for subcircuit, instance, model, length, number in devices(path):
            count += 1
            if length >= MIN_LENGTH[model] - 1e-12:
                continue
            if (subcircuit, instance) in exceptions:
                used.add((subcircuit, instance))
                continue
            problems.append(f"{path}:{number}: {subcircuit}.{instance} {model} L = {length * 1e6:.3g} um")
    for key in sorted(set(exceptions) - used):
        problems.append(f"exception {key[0]} {key[1]} matches no short device")
    if count == 0:
        problems.append("no sg13_hv device found")
    return problems


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m kolsense.gate_length EXCEPTIONS FILE...", file=sys.stderr)
        return 2
    try:
        problems = check(argv[2:], read_exceptions(argv[1]))
    except (OSError, CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(problem)
    print(f"gate length: {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
