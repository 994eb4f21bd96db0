import argparse
import os
from pathlib import Path

from measure import spice
from measure.bus import MeasureError, run

VCM = 0.6
LEVEL_HIGH = 0.725
LEVEL_LOW = 0.475
SUPPLY_STEP = 0.02
HALF_PERIOD_NS = 50.0
CLOCK_PERIOD_NS = 100.0

# the order in which the model reads them does not matter; every name is required
NAMES = [
    "vdd_v", "temp_c", "vcm_v",
    "tp_mid_ns", "tn_mid_ns", "tp_gain_ns_v", "tn_gain_ns_v", "tp_vdd_ns_v", "tn_vdd_ns_v",
    "period_ns", "period_start_ns", "period_settle_ns", "period_vdd_ns_v", "start_latency_ns", "en_extension_ns",
    "noise_mv",
    "ramp_start_ns", "win_rise_ns", "win_fall_ns", "lat_ns", "done_ns", "ring_rst_ns", "ring_release_ns", "sample_ns",
]


def crossings(figures):
    """Crossing times after the ramp start of each side at the high and the low level, ns."""
    ramp, tp_high, tn_low, tp_low, tn_high = spice.need(figures, ["t_ramp", "t_tp", "t_tn", "t_tp2", "t_tn2"], "the vtc run")
    return {
        "tp_high": (tp_high - ramp) * 1e9,
        "tp_low": (tp_low - ramp) * 1e9 - CLOCK_PERIOD_NS,
        "tn_high": (tn_high - ramp) * 1e9 - CLOCK_PERIOD_NS,
        "tn_low": (tn_low - ramp) * 1e9,
    }


def side_line(high, low):
    """(time at the common mode, ns; gain, ns/V) of one side from its two levels."""
    gain = (high - low) / (LEVEL_HIGH - LEVEL_LOW)
    return low + gain * (VCM - LEVEL_LOW), gain


def vtc_parameters(nominal, stepped, ramp_start_ns):
    parameters = {}
    for side in ("tp", "tn"):
        middle, gain = side_line(nominal[f"{side}_high"], nominal[f"{side}_low"])
        middle_stepped, _ = side_line(stepped[f"{side}_high"], stepped[f"{side}_low"])
        if gain <= 0:
            raise MeasureError(f"{side} crosses earlier at the higher input ({gain:.3g} ns/V)")
        parameters[f"{side}_mid_ns"] = ramp_start_ns + middle
        parameters[f"{side}_gain_ns_v"] = gain
        parameters[f"{side}_vdd_ns_v"] = (middle_stepped - middle) / SUPPLY_STEP
    return parameters


def clock_parameters(figures):
    names = ["ramp_start_ns", "phr_open_ns", "win_rise_ns", "win_fall_ns", "lat_ns", "done_ns", "ring_rst_ns",
             "ring_release_ns"]
    ramp, sample, win_rise, win_fall, lat, done, ring_rst, ring_release = spice.need(figures, names, "clkgen_block")
    # the top plate is released from VSS when the reset switch opens, which takes the sample; the clkgen
    # bench times its late events from the falling edge of CLK
    return {
        "ramp_start_ns": ramp,
        "sample_ns": sample,
        "win_rise_ns": win_rise,
        "win_fall_ns": HALF_PERIOD_NS + win_fall,
        "lat_ns": HALF_PERIOD_NS + lat,
        "done_ns": HALF_PERIOD_NS + done,
        "ring_rst_ns": HALF_PERIOD_NS + ring_rst,
        "ring_release_ns": ring_release,
    }


def measure(folder):
    """Run the block benches of this corner and return the model's parameters."""
    netlist = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    defined = spice.subcircuits(netlist)
    flat = spice.extracted(netlist)
    vdd = float(spice.environment("SIGNOFF_VDD"))
    temp = float(spice.environment("SIGNOFF_TEMP"))

    def body(deck, **parameters):
        return spice.substitute(spice.deck_body(deck, defined, flat), parameters)

    clock = clock_parameters(spice.run("clkgen_block", body("benches/clkgen_block.sp"), folder))

    levels = {"level_high": LEVEL_HIGH, "level_low": LEVEL_LOW}
    vtc_deck = body("benches/vtc_block.sp", **levels)
    vtc = spice.run("vtc_block", vtc_deck, folder)
    vtc_stepped = spice.run("vtc_block_stepped", vtc_deck, folder, vdd=vdd + SUPPLY_STEP)
    # the ring on the vtc's own IRING, because an ideal source of the same current runs it 1% slower
    front = spice.run("front_block", body("benches/front_block.sp"), folder)
    noise = spice.run("noise", body("benches/noise.sp"), folder)

    parameters = {"vdd_v": vdd, "temp_c": temp, "vcm_v": VCM}
    parameters |= vtc_parameters(crossings(vtc), crossings(vtc_stepped), clock["ramp_start_ns"])
    names = ["period_ns", "period_start_ns", "period_settle_ns", "period_vdd_ns_v", "start_latency_ns", "en_extension_ns"]
    parameters |= dict(zip(names, spice.need(front, names, "front_block")))
    parameters["noise_mv"], = spice.need(noise, ["noise_mv"], "noise")
    parameters |= clock
    return parameters


def write(path, parameters, corner):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise MeasureError(f"no block run gave {', '.join(missing)}")
    lines = [f"# written by measure/blocks.py from the block benches at {corner}"]
    lines += [f"{name} = {parameters[name]:.6g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(prog="measure.blocks", description="model parameters from block runs")
    parser.add_argument("--out", default="model_params.txt", help="parameter file, inside the run folder")
    args = parser.parse_args()

    folder = Path(spice.environment("SIGNOFF_DIR"))
    parameters = measure(folder)
    write(folder / args.out, parameters, os.environ.get("SIGNOFF_CORNER", "this corner"))
    for name in NAMES:
        print(f"{name} = {parameters[name]:.6g}")


if __name__ == "__main__":
    run("measure.blocks", main)
