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


def post_noise(folder, arguments):
    spectrum = read_table(folder / "noise_spectrum.txt")
    frequency, density = spectrum["frequency"], spectrum["onoise_spectrum"]
    gain = logged_figure(folder / "run.log", "gain_uv_per_e") * 1e-6
    enc = noise.enc_electrons(frequency, density, gain)
    print(f"enc_e = {enc:.2f}")
    print("note: ENC is an estimate from ngspice .noise, not a transient noise run")


def post_held(folder, name):
    table = read_table(folder / f"{name}.txt")
    return table["charge_e"], table["held_v"]


def post_linearity(folder, arguments):
    charge, held = post_held(folder, "held")
    print(f"inl_pct = {linearity.inl_percent_fs(charge, held):.4f}")


def post_ratio(folder, arguments):
    high_charge, high_held = post_held(folder, "held_high")
    low_charge, low_held = post_held(folder, "held_low")
    ratio = linearity.gain_ratio(high_charge, high_held, low_charge, low_held)
    print(f"gain_ratio = {ratio:.5f}")


def post_channel(folder, arguments):
    if arguments.cases is None:
        raise ValueError("the channel post needs --cases")
    vddd = float(os.environ.get("SIGNOFF_VDDD") or logged_figure(folder / "run.log", "vddd_v"))
    cases = channel.read_cases(arguments.cases)
    result = channel.score(read_table(folder / "channel.txt"), vddd, cases)
    for line in channel.report(result):
        print(line)
    print(f"converted_pct = {result.converted_pct:.1f}")
    if arguments.settling:
        analog = read_table(folder / "analog.txt")
        print(f"smallest_code_lsb = {channel.smallest_code_error_lsb(result):.2f}")
        error = channel.baseline_error_lsb(analog["time"], analog["csp_out"], result)
        print(f"baseline_lsb = {error:.2f}")


# Re-arm after a full-scale hit, in cycles of 10 ns: detection, then WAIT_PEAK
# 12, CONVERT 256, DONE 1 and the full ZERO (discharge 100, settle 30, steps 3,
# watch 4). The re-zero window of 512 cycles starts with that ZERO, and each
# short ZERO (join 8, steps 3, watch 4) follows 32 idle cycles, or 256 once
# the window has passed.
CYCLE = 10e-9
FULL_ZERO = 100 + 30 + 3 + 4
SHORT_ZERO = 8 + 3 + 4
REARM_DELAY = (1.5 + 12 + 256 + 1 + FULL_ZERO) * CYCLE
REZERO_FAST = (32 + SHORT_ZERO) * CYCLE
REZERO_WINDOW = (512 - FULL_ZERO) * CYCLE
REZERO_SLOW = (256 + SHORT_ZERO) * CYCLE


def post_recovery(folder, arguments):
    hit_time = logged_figure(folder / "recovery_timing.txt", "t_hit")
    for name in ("high", "low"):
        table = read_table(folder / f"recovery_{name}.txt")
        time, out = table["time"], table["out"]
        base = read_table(folder / f"recovery_{name}_base.txt")
        instant = hit_time + recovery.RECOVERY_DELAY
        baseline = recovery.value_at(base["time"], base["out"], instant)
        residual = recovery.residual_lsb(time, out, instant, baseline)
        crossings = recovery.rearm_crossings(time, out, hit_time + REARM_DELAY,
                                             fast_period=REZERO_FAST, fast_window=REZERO_WINDOW,
                                             slow_period=REZERO_SLOW)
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
    parser.add_argument("--cases", type=Path, default=None,
                        help="include of the channel testbench that lists its hits")
    parser.add_argument("--settling", action="store_true",
                        help="also judge the smallest codes and the baseline 8 us after full scale")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or run_folder()
    try:
        POSTS[arguments.bench](folder, arguments)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
