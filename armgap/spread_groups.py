import argparse
import fnmatch
import functools
import hashlib
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/armgap.toml"
BENCH = "wake"
FIGURE = "vref_v"
CORNER = "tt"
KIT = "sky130_fd_pr__"
KIT_MODELS = "sky130A/libs.tech/combined/continuous"

# DEVICE GROUPS
GROUPS = {
    "mirror": {"bg_mirror": ["XMP[0-9]*"]},  # master and legs 1 to 4
    "cascode": {"bg_mirror": ["XMC[0-9]*", "XMPB", "XMNB"]},  # cascodes and their bias
    "sense": {"bg_sense": ["XMNA", "XMNB"]},
    "gain": {"bg_amp": ["XMNC", "XMPC"]},
    "pnp": {"bg_core": ["XQ*"]},
    "r3_r4": {"bg_core": ["XR3_*", "XR4_*"]},
    "buffer": {"bg_buffer": ["*"]},
}
REST = "rest"
FULL = "full"  # every device keeps its mismatch
NONE = "none"  # no device keeps it


def group_of(block, instance):
    found = [group for group, blocks in GROUPS.items()
             if any(fnmatch.fnmatchcase(instance.upper(), pattern) for pattern in blocks.get(block, []))]
    if len(found) > 1:
        raise SystemExit(f"{block} {instance} is in more than one group: {', '.join(found)}")
    return found[0] if found else REST


def keeps(run, block, instance):
    if run == FULL:
        return True
    if run == NONE:
        return False
    return group_of(block, instance) == run


def kit_devices(text):
    """(line number, instance, model) of each kit device in a block."""
    for number, line in enumerate(text.splitlines()):
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "Xx" and words[-1].lower().startswith(KIT):
            yield number, words[0], words[-1]


def members(cells):
    """Instances of each group, rest included, from {block: netlist text}."""
    found = {group: [] for group in [*GROUPS, REST]}
    for block, text in cells.items():
        for _, instance, _ in kit_devices(text):
            found[group_of(block, instance)].append(f"{block}/{instance}")
    return found


# KIT MODELS

@functools.cache
def kit_subcircuit(device, model_files):
    found = [match[0] for path in model_files
             for match in [re.search(rf"(?ims)^\.subckt\s+{device}\s.*?^\.ends\b[^\n]*", Path(path).read_text())] if match]
    if len(found) != 1:
        raise SystemExit(f"{len(found)} definitions of .subckt {device} in {', '.join(map(str, model_files))}")
    return found[0]


def nominal_name(block, device):
    # signoff treats every sky130_fd_pr__ name as a kit device, and ngspice garbles the parameters of a
    # subcircuit defined twice, so each block gets its own copies under another prefix.
    return f"nominal_{block}_{device.removeprefix(KIT)}"


def nominal_subcircuit(text, device, name):
    # The switch goes to 0 and AGAUSS stays, so every device still takes its draw.
    # The devices that keep their mismatch then get exactly the values of the full run.
    if not re.search(r"(?im)^[^*\n].*\bmc_mm_switch\b", text):
        raise SystemExit(f"{device} has no MC_MM_SWITCH to turn off")
    text = re.sub(r"(?i)\bmc_mm_switch\b", "0", text)
    text = re.sub(rf"(?im)^(\.(?:subckt|ends)\s+){device}\b", rf"\g<1>{name}", text)

    # Rename inner models with the kit prefix, or signoff turns the pnp's Q line into a subcircuit call.
    for model in set(re.findall(rf"(?im)^\.model\s+({KIT}\S+)", text)):
        text = re.sub(rf"\b{re.escape(model)}\b", "nominal_" + model.removeprefix(KIT), text)
    return text


# BLOCK COPIES

def block_copy(text, block, run):
    """The block with the devices that lose their mismatch on nominal models, and the kit models so replaced."""
    lines = text.splitlines()
    moved = set()
    for number, instance, device in kit_devices(text):
        if not keeps(run, block, instance):
            lines[number] = re.sub(rf"(?<=\s){device}(?=\s|$)", nominal_name(block, device), lines[number], count=1)
            moved.add(device)
    return "\n".join(lines) + "\n", sorted(moved)


def copy_text(text, block, run, model_files):
    text, moved = block_copy(text, block, run)
    copies = [nominal_subcircuit(kit_subcircuit(device, tuple(model_files)), device, nominal_name(block, device))
              for device in moved]
    if copies:
        text += "\n* NOMINAL MODELS\n" + "\n\n".join(copies) + "\n"
    return text


def write_copies(run, cells, folder, model_files):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for block, text in cells.items():
        (folder / f"{block}.spice").write_text(copy_text(text, block, run, model_files))


# RUNS

def simulate(folder, arguments):
    out = folder / "signoff"
    # --schematic, because the drawn bg_core would otherwise stand in for its group copies.
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--schematic", "--samples", str(arguments.samples),
               "--seed", str(arguments.seed), "-j", str(arguments.jobs), "--out", str(out.relative_to(ROOT)),
               "-D", f"schematic_dir={folder.relative_to(ROOT)}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "signoff.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)

    # The exit status is not used, because signoff exits 1 whenever the spread row is missed or the samples
    # do not differ, which the full and none runs do by design. A void run leaves no post.log.
    runs = out / "spec" / BENCH
    return read_figure(runs / CORNER), read_samples(runs, arguments.samples)


def read_figure(run):
    log = run / "post.log"
    found = re.findall(rf"(?m)^{FIGURE} = (\S+)$", log.read_text()) if log.is_file() else []
    if len(found) != 1 or not math.isfinite(value := float(found[0])):
        raise SystemExit(f"{run} gave no single {FIGURE}, see its run.log and the signoff.log above it")
    return value


def read_samples(runs, samples):
    expected = {f"{CORNER}_sample_{index}" for index in range(1, samples + 1)}
    present = {path.name for path in runs.glob(f"{CORNER}_sample_*")}
    if present != expected:
        raise SystemExit(f"{runs} holds {len(present & expected)} of {samples} samples"
                         + (f" and {len(present - expected)} others" if present - expected else ""))
    return [read_figure(runs / f"{CORNER}_sample_{index}") for index in range(1, samples + 1)]


def netlist_label(source, cells):
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout

    files = [str(source / f"{block}.spice") for block in cells]
    edited = [Path(line[3:]) for line in git("status", "--porcelain", "--", *files).splitlines()]
    label = f"commit {git('rev-parse', '--short', 'HEAD').strip()}"
    if edited:
        label += " with uncommitted edits to " + ", ".join(f"{path} (blob {blob(cells[path.stem])})" for path in edited)
    return label


def blob(text):
    """Short git object name of a file's text, as `git hash-object` gives it."""
    data = text.encode()
    return hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()[:7]


# TABLE

def table(results, nominal, devices, arguments, label):
    full = statistics.stdev(results[FULL])
    groups = [group for group in [*GROUPS, REST] if group in results]
    total = math.sqrt(sum(statistics.stdev(results[group]) ** 2 for group in groups))
    residual = [full_value - nominal - sum(results[group][index] - nominal for group in groups)
                for index, full_value in enumerate(results[FULL])]

    def row(name, count, sigma, mean):
        return f"| {name} | {count} | {sigma * 1e3:.2f} | {100 * sigma / mean:.3f} % |"

    lines = [f"{BENCH}.{FIGURE} at {CORNER}, {arguments.samples} samples from seed {arguments.seed}, "
             f"netlist {label}", "",
             "| Group | Devices | sigma of VREF (mV) | sigma/mean |", "|---|---|---|---|"]
    for group in groups:
        lines.append(row(group, len(devices[group]), statistics.stdev(results[group]), statistics.fmean(results[group])))
    lines.append(row("root sum of squares", sum(len(devices[group]) for group in groups), total, statistics.fmean(results[FULL])))
    lines.append(row("full run", sum(len(devices[group]) for group in groups), full, statistics.fmean(results[FULL])))
    lines += ["", f"VREF without mismatch: {nominal:.5f} V",
              f"Sum of the group deviations against the full run, sample by sample: "
              f"{statistics.fmean(value ** 2 for value in residual) ** 0.5 * 1e3:.3f} mV rms"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m armgap.spread_groups",
                                     description=f"Sigma of {BENCH}.{FIGURE} at {CORNER} with mismatch on one device group at a time.")
    parser.add_argument("--seed", type=int, default=0, help="signoff's seed; 0 draws the samples of signoff run")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--out", default="build/spread_groups")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples must be 2 or more")

    config = tomllib.loads((ROOT / CONFIG).read_text())
    source = Path(config["vars"]["schematic_dir"])
    cells = {block: (ROOT / source / f"{block}.spice").read_bytes().decode() for block in config["library"]["cells"]}
    model_files = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_MODELS).glob("models_*.spice"))
    if not model_files:
        raise SystemExit(f"no kit models in $PDK_ROOT/{KIT_MODELS}")
    label = netlist_label(source, cells)
    out = ROOT / arguments.out

    # GROUP MEMBERS
    devices = members(cells)
    empty = [group for group in GROUPS if not devices[group]]
    if empty:
        raise SystemExit(f"no device in group {', '.join(empty)}; the patterns in GROUPS need the new instance names")
    out.mkdir(parents=True, exist_ok=True)
    (out / "groups.txt").write_text("".join(f"{group}: {' '.join(names)}\n" for group, names in devices.items()))

    # RUNS
    # The none run goes first, because a device that escapes the nominal copies spoils every group.
    start = time.monotonic()
    results, nominal = {}, None
    for run in [NONE, FULL, *GROUPS] + ([REST] if devices[REST] else []):
        write_copies(run, cells, out / run, model_files)
        run_nominal, results[run] = simulate(out / run, arguments)
        if nominal is None:
            nominal = run_nominal
        if run_nominal != nominal:
            raise SystemExit(f"the {run} run gives {run_nominal} V without mismatch, against {nominal} V before")
        if run == NONE and set(results[NONE]) != {nominal}:
            raise SystemExit(f"the none run still spreads, so some device kept its mismatch; see {out / NONE}")
        print(f"{run}: done at {time.monotonic() - start:.0f} s", file=sys.stderr)

    # The cells can change under a long run, and every run used the copies made at the start.
    for block, text in cells.items():
        if (ROOT / source / f"{block}.spice").read_bytes().decode() != text:
            print(f"note: {source / block}.spice changed during the run, and the table holds for blob {blob(text)}",
                  file=sys.stderr)

    # TABLE
    lines = table(results, nominal, devices, arguments, label)
    (out / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
