#!/usr/bin/env python3
# KRIQ block benches
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")

# ngspice exits 0 after most of these, so the log is read for them
FAILURES = (
    re.compile(r"^\s*error\b", re.I),
    re.compile(r"failed!"),
    re.compile(r"is not available or has zero length"),
    re.compile(r"Simulation interrupted"),
    re.compile(r"no simulations run"),
    re.compile(r"Too (few|many) parameters for subcircuit"),
    re.compile(r"timestep too small", re.I),
)

# Figures that each deck must print, in the order of the decks
DECKS = {
    "qloop_cmp": [
        "vos_mv", "idd_ua", "idd_high_ua", "t_rise_ns", "t_fall_ns", "tb_fall_ns",
        "errors_inp", "errors_inn", "cm_max_pos", "errors_neg",
    ],
    "qloop_gmq": [
        "gm0_us", "gm50_ratio", "i_p50", "i_m50", "i_p150_ua", "i_m150_ua", "i_p200_ua", "i_m200_ua",
        "iout_030_ua", "iout_060_ua", "iout_top_ua", "rout_030", "rout_060", "rout_070",
        "rout_vdd030", "rout_vdd020", "ioff_020_na", "ioff_060_na", "ioff_max_na", "idd_off_max_na",
    ],
    "qloop_lock": [
        "vq_lock", "v_lock", "cm_lock", "ripple_mvpp", "v_abs_mv", "v_kick", "cmp_lock", "settle_us",
        "vq_leak_na", "vqc_leak_na", "g_lock_us", "k7_ms_per_v", "gm_us", "r2_kohm",
    ],
    "qloop_otrim": [
        "step_na", "step_min_na", "step_max_na", "full_scale_na", "bottom_na", "code31_na", "code32_na",
        "common_max_na", "common_steps", "monotonic", "half_step_na",
        "gm_cold_us", "step_cold_na", "gm_hot_us", "step_hot_na", "gm_27_us",
        "step_hot_cold", "gm_hot_cold", "tracking_err_pct", "step_input_cold_uv", "step_input_hot_uv",
        "cmp_rise_ns", "cmp_fall_ns", "cmp_delay_ns", "regen_pos_ns", "regen_neg_ns",
        "follow_pos_ns", "follow_neg_ns", "regen_ns", "follow_ns", "vq_search_mv",
        "az_flip_na", "code_found", "residue_na",
    ],
    "cmfb_offset": ["n1_mean_mv", "n1_sigma_mv", "out_mean_mv", "out_sigma_mv"],
}


def say(text):
    """One whole line, so that lines from decks run at once do not mix."""
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def check_log(text, figures, returncode=0):
    """Problems found in one deck's output; an empty list means it ran."""
    problems = []
    if returncode != 0:
        problems.append(f"ngspice exited {returncode}")
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in FAILURES):
            problems.append(line.strip())
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in figures:
            found.setdefault(match.group(1), []).append(match.group(2))
    for name in figures:
        if name not in found:
            problems.append(f"no figure {name}")
            continue
        for value in found[name]:
            try:
                number = float(value)
            except ValueError:
                problems.append(f"{name} = {value} is not a number")
                continue
            if not math.isfinite(number):
                problems.append(f"{name} = {value} is not finite")
    return problems


def run_deck(name, logs, env):
    deck = HERE / f"{name}.sp"
    if not deck.is_file():
        return name, 0.0, [f"{deck} does not exist"]
    say(f"blocks: {name} started")
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=HERE, env=env,
                                capture_output=True, text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        return name, time.monotonic() - start, ["ngspice timed out after 3600 s"]
    elapsed = time.monotonic() - start
    text = result.stdout + result.stderr
    (logs / f"{name}.log").write_text(text)
    return name, elapsed, check_log(text, DECKS[name], result.returncode)


def main(argv=None):
    parser = argparse.ArgumentParser(description="KRIQ block benches at tt")
    parser.add_argument("decks", nargs="*", help="decks to run (default: all)")
    parser.add_argument("--jobs", type=int, default=1, help="decks run at once")
    parser.add_argument("--logs", default=str(ROOT / "build" / "blocks"), help="folder for the logs")
    args = parser.parse_args(argv)

    unknown = [name for name in args.decks if name not in DECKS]
    if unknown:
        print(f"blocks: no deck {', '.join(unknown)}", file=sys.stderr)
        return 1
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("blocks: PDK_ROOT is not set", file=sys.stderr)
        return 1
    env = dict(os.environ, PDK="ihp-sg13g2",
               SPICE_USERINIT_DIR=str(pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"))
    logs = pathlib.Path(args.logs)
    logs.mkdir(parents=True, exist_ok=True)

    # run the decks, a few at a time
    names = args.decks or list(DECKS)
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        runs = [pool.submit(run_deck, name, logs, env) for name in names]
        for run in concurrent.futures.as_completed(runs):
            name, elapsed, problems = run.result()
            if problems:
                failed.append(name)
                say(f"blocks: {name} FAILED after {elapsed:.0f} s (log in {logs / (name + '.log')})")
                for problem in problems[:10]:
                    say(f"    {problem}")
            else:
                say(f"blocks: {name} ran in {elapsed:.0f} s")

    if failed:
        say(f"blocks: {len(failed)} of {len(names)} decks failed: {', '.join(sorted(failed))}")
        return 1
    say(f"blocks: all {len(names)} decks ran")
    return 0


if __name__ == "__main__":
    sys.exit(main())
