"""Noise sources of the jitter budget at one corner."""

import argparse
import json
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import noise, spice  # noqa: E402

F_OUT = 4.0e9
N = 16
UNIT_CURRENT = 6.25e-6
LOOP_CORNER = 10e6
# Lock bands for 4.0 GHz by process, as the loop bench finds them
LOCK_BAND = {"tt": 2, "ss": 0, "ff": 7}


def find_control(corner, folder, band):
    """Control voltage (both controls equal) for F_OUT on the noise deck, by secant steps."""
    controls = [0.45 * corner.vdd, 0.55 * corner.vdd]
    freqs = [1 / noise.ring_probe(corner, folder / f"control{k}", band, v)[0] for k, v in enumerate(controls)]
    for k in range(2, 7):
        slope = (freqs[-1] - freqs[-2]) / (controls[-1] - controls[-2])
        if not slope > 0:
            raise spice.SimulationError("the ring's frequency does not rise with the control")
        control = float(np.clip(controls[-1] + (F_OUT - freqs[-1]) / slope, 0.2 * corner.vdd, 0.8 * corner.vdd))
        controls.append(control)
        freqs.append(1 / noise.ring_probe(corner, folder / f"control{k}", band, control)[0])
        noise.say(f"control {control:.4f} V: {freqs[-1] / 1e9:.4f} GHz")
        if abs(freqs[-1] - F_OUT) < 4e6:
            return control
    raise spice.SimulationError(f"no control within 4 MHz of {F_OUT / 1e9} GHz in band {band}")


def rough_jitter(offsets, power, carrier):
    """rms jitter (s) of a one-sided phase PSD (rad^2/Hz) integrated over the offsets (log trapezoid)."""
    log_f = np.log(offsets)
    variance = np.sum(np.diff(log_f) * (power[1:] * offsets[1:] + power[:-1] * offsets[:-1]) / 2)
    return np.sqrt(variance) / (2 * np.pi * carrier)


def log_interp(x, xs, ys):
    """ys at x, interpolated on log scales."""
    return float(np.exp(np.interp(np.log(x), np.log(xs), np.log(ys))))


def cpu_seconds():
    """CPU time of this script and the ngspice runs it has finished."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, help="band code (default: the corner's lock band)")
    parser.add_argument("--vctrl", type=float, help="control voltage (default: found for 4.0 GHz)")
    parser.add_argument("--icp", type=int, help="pump code (default: ICPTAB at the band)")
    parser.add_argument("--on-time", type=float, default=100e-12, help="pump on-time in lock, s")
    parser.add_argument("--workers", type=int, default=2, help="parallel ngspice runs")
    parser.add_argument("--json", type=Path, help="write the noise section to this file")
    parser.add_argument("--diffusion", choices=noise.KICK_CLASSES,
                        help="also check the ISF against a seeded white current into this node (about 10 min)")
    args = parser.parse_args()

    corner = spice.Corner.from_environment()
    folder = spice.workdir("noise")
    band = LOCK_BAND[corner.process] if args.band is None else args.band
    started, cpu = clock.time(), cpu_seconds()

    # Lock point
    vctrl = args.vctrl
    if vctrl is None:
        noise.say(f"finding the control for {F_OUT / 1e9:.1f} GHz in band {band}")
        vctrl = find_control(corner, folder / "control", band)

    # Sources
    try:
        section, details = noise.measure_noise(corner, folder, band, vctrl, args.icp, args.on_time, args.workers)
    except (spice.SimulationError, ValueError) as error:
        print(f"noise: failed: {error}", file=sys.stderr)
        return 1
    if args.json:
        args.json.write_text(json.dumps({"noise": section}, indent=1) + "\n")

    # Report
    noise.say(f"estimates from .noise and the ISF, schematic; {noise.NOTE}")
    offsets = np.array(section["vco"]["offset_hz"])
    carrier = section["vco"]["f_carrier_hz"]
    l_dbc = np.array(section["vco"]["l_dbc_hz"])
    ring = details["ring"]
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"icp_code = {details['icp']}")
    print(f"f_carrier_ghz = {carrier / 1e9:.4f}")
    for node in noise.KICK_CLASSES:
        print(f"isf_rms_{node} = {ring['gamma_rms'][node]:.4f}")
        print(f"isf_dc_{node} = {ring['gamma_dc'][node]:.4f}")
        print(f"qmax_{node}_fc = {ring['qmax'][node] * 1e15:.2f}")
    for offset in (1e5, 1e6, 1e7):
        print(f"vco_l_{offset / 1e6:g}mhz_dbc_hz = {np.interp(np.log(offset), np.log(offsets), l_dbc):.2f}")
    pump = np.array(section["pump"]["i_a2_per_hz"])
    r1 = np.array(section["r1"]["v2_per_hz"])
    pfd = np.array(section["pfd_div"]["s_rad2_per_hz"])
    for offset in (1e5, 1e6):
        print(f"pump_{offset / 1e6:g}mhz_a2_per_hz = {log_interp(offset, offsets, pump):.4e}")
        print(f"pfd_div_{offset / 1e6:g}mhz_rad2_per_hz = {log_interp(offset, offsets, pfd):.4e}")
    for name, stages in details["paths"].items():
        variance = sum(stage["white"] * stage["window"] / (2 * stage["current"] ** 2) for stage in stages)
        print(f"{name}_edge_jitter_fs = {np.sqrt(variance) * 1e15:.1f}")
        print(f"{name}_stages = {len(stages)}")
    print(f"r1_v2_per_hz = {r1[0]:.4e}")
    print(f"r1_ohm = {details['r1_ohm']:.1f}")

    # Rough figures, ahead of the phase model: a first-order high-pass (VCO) or low-pass (the
    # others) at 10 MHz for the loop, and one pump's current Icp against both pumps' noise
    highpass = offsets ** 2 / (offsets ** 2 + LOOP_CORNER ** 2)
    lowpass = LOOP_CORNER ** 2 / (offsets ** 2 + LOOP_CORNER ** 2)
    vco = rough_jitter(offsets, 2 * 10 ** (l_dbc / 10) * highpass, carrier)
    icp = UNIT_CURRENT * (1 + details["icp"])
    pumps = rough_jitter(offsets, N ** 2 * (2 * np.pi) ** 2 * pump / (2 * icp ** 2) * lowpass, carrier)
    detector = rough_jitter(offsets, N ** 2 * pfd * lowpass, carrier)
    print(f"rough_vco_jitter_ps = {vco * 1e12:.3f}")
    print(f"rough_pump_jitter_ps = {pumps * 1e12:.3f}")
    print(f"rough_pfd_div_jitter_ps = {detector * 1e12:.3f}")

    # Direct check of the ISF against phase diffusion in one long transient
    if args.diffusion:
        node = args.diffusion
        noise.say(f"phase diffusion under white current into {node}, {noise.DIFFUSION_CYCLES} cycles")
        try:
            predicted, simulated = noise.diffusion_check(corner, folder / "diffusion", band, vctrl, node,
                                                         1 / carrier, ring["sensitivity_rms"][node])
        except (spice.SimulationError, ValueError) as error:
            print(f"noise: diffusion check failed: {error}", file=sys.stderr)
            return 1
        print(f"diffusion_{node}_predicted_ps = {predicted * 1e12:.3f}")
        for lag, value in simulated.items():
            print(f"diffusion_{node}_lag{lag}_ps = {value * 1e12:.3f}")
    print(f"wall_s = {clock.time() - started:.0f}")
    print(f"cpu_s = {cpu_seconds() - cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
