import os
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases")
WINDOW = {"acquire": 65, "track": 513}   # clocks, with the sample dropped after each window
STEP_WINDOW = 20                         # window in which the acquire step falls
LIMIT_DB = 1.0


def read_groups():
    groups = []
    with open(os.path.join(CASES, "loop_sweep.txt")) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            name, speed = fields[0], fields[1]
            n_a, band, levels, phases = (int(field) for field in fields[2:6])
            step_db = float(fields[6])
            offsets, windows, check_from = (int(field) for field in fields[7:10])
            groups.append(dict(name=name, speed=speed, n_a=n_a, band=band, levels=levels, phases=phases,
                               step_db=step_db, offsets=offsets, windows=windows, check_from=check_from))
    return groups


def make_cases(groups):
    """One line per case for the testbench, and a name for each."""
    lines = []
    names = []
    for group in groups:
        window = WINDOW[group["speed"]]
        for level in range(group["levels"]):
            # the ideal code sits across code 18, from 17.5 to 18.5
            ideal = 17.5 + (level + 0.5) / group["levels"]
            for phase in range(group["phases"]):
                for offset in range(group["offsets"]):
                    if group["step_db"]:
                        step_edge = STEP_WINDOW * window + offset
                        check_from = step_edge + 3 * window
                        edges = step_edge + (group["windows"] - STEP_WINDOW) * window
                    else:
                        step_edge = -1
                        check_from = group["check_from"] * window
                        edges = group["windows"] * window
                    name = f"{group['name']}:{ideal:.3f}:{phase}:{offset}"
                    lines.append(f"{len(names)} {int(group['speed'] == 'acquire')} {group['n_a']} {group['band']}"
                                 f" {-(11 + ideal):.6f} {phase / group['phases'] + 0.05:.6f} {group['step_db']}"
                                 f" {step_edge} {check_from} {edges}")
                    names.append(name)
    return lines, names


def judge(group, worst, changes):
    if worst > LIMIT_DB:
        return f"error {worst:.2f} dB"
    if group == "track_lock" and changes:
        return f"hunts ({changes} changes)"
    return None


def test_loop_sweep(tmp_path):
    groups = read_groups()
    lines, names = make_cases(groups)
    case_path = tmp_path / "cases.txt"
    case_path.write_text("\n".join(lines) + "\n")
    program = tmp_path / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program),
                    os.path.join(ROOT, "rtl", "amistep_loop.sv"),
                    os.path.join(ROOT, "tests", "loop_sweep_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(program), f"+cases={case_path}"], capture_output=True, text=True,
                         check=True)

    results = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "case":
            results[int(fields[1])] = (float(fields[3]), int(fields[5]), int(fields[7]), int(fields[8]))
    assert sorted(results) == list(range(len(names))), "the testbench left cases out"

    with open(os.path.join(CASES, "loop_sweep_misses.txt")) as handle:
        known = {line.split()[0] for line in handle if line.strip() and not line.startswith("#")}

    misses = []
    print()
    print("case names are group:ideal code:phase:step offset")
    print(f"{'group':18} {'cases':>5} {'misses':>6} {'worst dB':>8} {'changes':>7}  worst case")
    for group in groups:
        indices = [index for index, name in enumerate(names) if name.split(":")[0] == group["name"]]
        worst = max(indices, key=lambda index: results[index][0])
        changes = max(results[index][1] for index in indices)
        group_misses = []
        for index in indices:
            verdict = judge(group["name"], *results[index][:2])
            if verdict:
                group_misses.append((names[index], verdict, results[index]))
        misses += group_misses
        print(f"{group['name']:18} {len(indices):5} {len(group_misses):6} {results[worst][0]:8.3f} {changes:7}"
              f"  {names[worst]}")
    print("known misses: " + (" ".join(sorted(known)) if known else "none"))
    for name, verdict, (worst, changes, lowest, highest) in misses:
        listed = "listed" if name in known else "new"
        print(f"miss {name} {verdict}, codes {lowest} to {highest} ({listed})")
    for name in sorted(known - {name for name, *_ in misses}):
        print(f"listed miss {name} now passes")

    new = [name for name, *_ in misses if name not in known]
    assert not new, f"{len(new)} new misses"
