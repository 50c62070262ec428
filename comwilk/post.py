# ----------------------------------------------------------------------------
# post.py  figures from bench output files
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from comwilk import channel, linearity, noise, recovery
from comwilk.waveform import logged_figure, read_table


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else Path.cwd()


def post_noise(folder):
    spectrum = read_table(folder / "noise_spectrum.txt")
    frequency, density = spectrum["frequency"], spectrum["onoise_spectrum"]
    gain = logged_figure(folder / "run.log", "gain_uv_per_e") * 1e-6
    enc = noise.enc_electrons(frequency, density, gain)
    print(f"enc_e = {enc:.2f}")
    print("note: ENC is an estimate from ngspice .noise, not a transient noise run")


def post_held(folder, name):
    table = read_table(folder / f"{name}.txt")
    return table["charge_e"], table["held_v"]


def post_linearity(folder):
    charge, held = post_held(folder, "held")
    print(f"inl_pct = {linearity.inl_percent_fs(charge, held):.4f}")


def post_ratio(folder):
    high_charge, high_held = post_held(folder, "held_high")
    low_charge, low_held = post_held(folder, "held_low")
    ratio = linearity.gain_ratio(high_charge, high_held, low_charge, low_held)
    print(f"gain_ratio = {ratio:.5f}")


def post_channel(folder):
    vddd = float(os.environ.get("SIGNOFF_VDDD") or logged_figure(folder / "run.log", "vddd_v"))
    result = channel.score(read_table(folder / "channel.txt"), vddd)
    for line in channel.report(result):
        print(line)
    print(f"converted_pct = {result.converted_pct:.1f}")


HIT_TIME = 100e-9
REARM_DELAY = 2.78e-6      # 12 + 256 + 1 + 9 cycles after the hit, full scale
RECOVERY_DELAY = 8e-6


def post_recovery(folder):
    for name in ("high", "low"):
        table = read_table(folder / f"recovery_{name}.txt")
        time, out = table["time"], table["out"]
        base = read_table(folder / f"recovery_{name}_base.txt")
        instant = HIT_TIME + RECOVERY_DELAY
        baseline = recovery.value_at(base["time"], base["out"], instant)
        residual = recovery.residual_lsb(time, out, instant, baseline)
        crossings = recovery.rearm_crossings(time, out, HIT_TIME + REARM_DELAY)
        print(f"{name} gain: baseline {baseline:.4f} V at {instant * 1e6:.2f} us without charge")
        print(f"residual_lsb = {residual:.3f}")
        print(f"rearm_crossings = {crossings}")


POSTS = {
    "recovery": post_recovery,
    "noise": post_noise,
    "linearity": post_linearity,
    "ratio": post_ratio,
    "channel": post_channel,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from a bench run folder")
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--folder", type=Path, default=None)
    arguments = parser.parse_args(argv)
    folder = arguments.folder or run_folder()
    try:
        POSTS[arguments.bench](folder)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
