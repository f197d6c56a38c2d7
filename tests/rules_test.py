import os
import re
import subprocess
import sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "cases"))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import rules
import rules_cases

SCRIPT = os.path.join(ROOT, "layout", "rules.py")
VALUE_TOLERANCE = {"LU.b": 0.002}
PLACE_TOLERANCE = 0.005
LINE = re.compile(r"^(\S+) = (none|inf|[-0-9.]+)(?: um)?(?: at \(([-0-9.]+), ([-0-9.]+)\))?"
                  r"(?: \([^)]*\))?, (?:min|max) [0-9.]+ um, (PASS|FAIL)$")

passed = 0
failed = 0


def result(name, problems):
    global passed, failed
    if problems:
        failed += 1
        print(f"FAIL {name}: " + "; ".join(problems))
    else:
        passed += 1
        print(f"ok   {name}")


def run(path, *options):
    done = subprocess.run([sys.executable, SCRIPT, path, *options], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def parse(output):
    figures, problems = {}, []
    for line in output.splitlines():
        if line.startswith("rules: "):
            continue
        match = LINE.match(line)
        if not match:
            problems.append(f"unparsed line '{line}'")
            continue
        name, value, x, y, verdict = match.groups()
        place = (float(x), float(y)) if x is not None else None
        figures[name] = (value, place, verdict)
    return figures, problems


def check_case(case, folder):
    status, output, errors = run(os.path.join(folder, case.name + ".gds"))
    problems = []
    if status != case.status:
        problems.append(f"exit {status}, expected {case.status} {errors.strip()}")
    closing = output.strip().splitlines()[-1:] or [""]
    expected_closing = "rules: PASS" if case.status == 0 else "rules: FAIL"
    if not closing[0].startswith(expected_closing):
        problems.append(f"closing line '{closing[0]}'")

    figures, unparsed = parse(output)
    problems += unparsed
    for name in rules_cases.RULES:
        if name not in figures:
            problems.append(f"{name} not printed")
            continue
        value, place, verdict = figures[name]
        want_value, want_place, want_verdict = case.figures.get(name, ("none", None, "PASS"))
        if verdict != want_verdict:
            problems.append(f"{name} {verdict}, expected {want_verdict}")
        if isinstance(want_value, str) or value in ("none", "inf"):
            if value != str(want_value):
                problems.append(f"{name} = {value}, expected {want_value}")
        elif abs(float(value) - want_value) > VALUE_TOLERANCE.get(name, 0.0005):
            problems.append(f"{name} = {value}, expected {want_value:.3f}")
        if want_place is not None:
            if place is None or max(abs(place[0] - want_place[0]), abs(place[1] - want_place[1])) > PLACE_TOLERANCE:
                problems.append(f"{name} at {place}, expected ({want_place[0]:.3f}, {want_place[1]:.3f})")
    result(case.name, problems)


def check_broken(name, path):
    status, output, errors = run(path)
    problems = []
    if status != 2:
        problems.append(f"exit {status}, expected 2")
    if not errors.strip():
        problems.append("no message on stderr")
    if "PASS" in output:
        problems.append("printed PASS")
    result(f"input_{name}", problems)


def check_top(path):
    status, output, errors = run(path, "--top", "TOP")
    problems = [] if status == 0 and output.endswith("rules: PASS\n") else [f"--top TOP gave exit {status}"]
    status, output, errors = run(path, "--top", "ABSENT")
    if status != 2:
        problems.append(f"--top ABSENT gave exit {status}, expected 2")
    result("top_option", problems)


def kit_layers():
    # layer names and numbers as the kit's layer properties give them
    kit = os.environ.get("PDK_ROOT", "")
    path = os.path.join(kit, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    with open(path) as stream:
        text = stream.read()
    table = {}
    for name, source in re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", text):
        layer, datatype = source.split("/")
        table[name] = (int(layer), int(datatype))
    return table


def check_layers():
    problems = []
    try:
        kit = kit_layers()
    except (OSError, ValueError) as error:
        result("layers_match_kit", [f"cannot read the kit's layer properties: {error}"])
        return
    script = {"Activ": rules.ACTIV, "Cont": rules.CONT, "nSD": rules.NSD,
              "pSD": rules.PSD, "NWell": rules.NWELL}
    script.update(rules.METALS)
    for source, table in (("layout/rules.py", script), ("rules_cases.py", rules_cases.LAYERS)):
        for name, layer in table.items():
            if kit.get(name + ".drawing") != layer:
                problems.append(f"{source} has {name} on {layer}, the kit {kit.get(name + '.drawing')}")
    result("layers_match_kit", problems)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "rules")
    cases, broken = rules_cases.generate(folder)

    check_layers()
    for case in cases:
        check_case(case, folder)
    for name, path in broken.items():
        check_broken(name, path)
    check_top(broken["two_tops"])

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
