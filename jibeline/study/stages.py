"""Stage benches of the sizing study"""
import math
import os
import re

from .. import characterise, measure
from ..bench import ladder, link

DONE = "stage run done"
# Straight to gmin stepping, with 1 pA/V from every node, because the first
# Newton step of the share cell's operating point meets a singular matrix
OPTIONS = "noopiter rshunt=1e12"
# Differential input of the front end's gain and step
GAIN_MV = 50
STEP_MV = 100


class StageError(Exception):
    pass


def run(lines, folder, name, may_fail=(), stepping=False, done=None):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    try:
        output = characterise.run_ngspice(path, folder)
    except characterise.CharacteriseError as error:
        raise StageError(str(error)) from None
    # A measure that finds no crossing is a result only where the bench says so, and a gmin
    # stepping that ngspice finished is a step of the operating point's search where it asks for one
    text = link.STEPPING.sub("", output) if stepping else output
    for measure_name in may_fail:
        text = re.sub(rf"^Error: measure\s+{measure_name}\s.*$", "", text, flags=re.MULTILINE)
    link.check_run(output, path, done or DONE, StageError, text)
    return output


def failed(output, name):
    return re.search(rf"^\s*meas \w+ {re.escape(name)} .* failed!\s*$", output, re.MULTILINE) is not None


def printed(output, name, source):
    return measure.printed(output, name, source, StageError)


def front_end(header, cells, sizes, vdd, common_mode, folder):
    """Gain, levels, current and step delay of one amplifier and its restoring inverter at one common mode."""
    half = GAIN_MV / 2000
    step = STEP_MV / 2000
    lines = [f"* front end at {common_mode:g} V", f'.include "{header}"', f'.include "{cells}"',
             f"vdd VDD 0 {vdd:g}", "vss VSS 0 0",
             f"vcm CM 0 {common_mode:g}",
             f"vd D 0 dc 0 pulse({-step:g} {step:g} 0.2n 20p 20p 1.98n 4n)",
             "ea INA CM D 0 0.5", "eb INB CM D 0 -0.5",
             f"xa INA INB OUT VDD VSS {sizes['amp']}",
             f"xr OUT R VDD VSS jls_inv {sizes['inverter']}",
             "cl R 0 20f",
             f".option {OPTIONS}",
             ".control", "set num_threads=1",
             # Gain at the crossing and the output at both signs of the gain input
             "dc vd -0.3 0.3 0.002",
             "let gain = deriv(v(out))",
             f"meas dc gain_mid find gain at=0",
             f"meas dc out_high find v(out) at={half:g}",
             f"meas dc out_low find v(out) at={-half:g}",
             f"meas dc supply find i(vdd) at={half:g}",
             # Step of the difference, both senses
             "tran 2p 4.4n",
             f"meas tran rise_ps trig v(d) val=0 rise=1 targ v(r) val={vdd / 2:g} fall=1",
             f"meas tran fall_ps trig v(d) val=0 fall=1 targ v(r) val={vdd / 2:g} rise=1",
             "print rise_ps",
             "print fall_ps",
             f"echo {DONE}", "quit", ".endc", ".end"]
    name = f"front_end_{common_mode:g}"
    output = run(lines, folder, name, may_fail=("rise_ps", "fall_ps"))
    source = os.path.join(folder, f"{name}.log")
    values = {key: printed(output, key, source) for key in ("gain_mid", "out_high", "out_low", "supply")}

    # An amplifier that does not switch has no delay
    delays = [None if failed(output, key) else printed(output, key, source) for key in ("rise_ps", "fall_ps")]
    return {
        "gain": values["gain_mid"],
        "out_high_v": values["out_high"],
        "out_low_v": values["out_low"],
        "current_ua": -1e6 * values["supply"],
        "delay_ps": None if None in delays else 1e12 * max(delays),
    }


def operating(header, cells, variant, instance, wire, length_um, vdd, folder):
    """Levels and the drop devices' threshold voltages of a cell holding one level on one segment."""
    name = f"operating_{variant}"
    drops = {"low": ("xop.xdn", "xon.xdp"), "share": ("xc.xop.xdn", "xc.xon.xdp"), "half": ("xop.xdn", None),
             "half_p": ("xop.xdn", None)}
    if variant not in drops:
        raise StageError(f"no drop devices known for the variant '{variant}'")
    pull_up, pull_down = drops[variant]
    lines = [f"* operating point of {variant}", f'.include "{header}"', f'.include "{cells}"']
    lines += ladder.pair_subckt("segment", wire, length_um)
    lines += [f"vdd VDD 0 {vdd:g}", "vss VSS 0 0", f"va A 0 {vdd:g}", "vb A_N 0 0",
              f"x0 A A_N Z Z_N VSS VDD VSS {instance}",
              "xw Z Z_N FP FN VSS segment",
              f"x1 FP FN Y Y_N VSS VDD VSS {instance}",
              f".option {OPTIONS}", ".control", "set num_threads=1", "op",
              "print v(z) v(z_n) v(fp) v(fn)",
              f"print @n.x0.{pull_up}.nsg13_lv_nmos[vth]"]
    if pull_down:
        lines.append(f"print @n.x0.{pull_down}.nsg13_lv_pmos[vth]")
    lines += ["print i(vdd)", f"echo {DONE}", "quit", ".endc", ".end"]
    output = run(lines, folder, name)
    source = os.path.join(folder, f"{name}.log")
    figures = {
        "near_high_v": printed(output, "v(z)", source),
        "near_low_v": printed(output, "v(z_n)", source),
        "far_high_v": printed(output, "v(fp)", source),
        "far_low_v": printed(output, "v(fn)", source),
        "vtn_v": printed(output, f"@n.x0.{pull_up}.nsg13_lv_nmos[vth]", source),
        "supply_ua": -1e6 * printed(output, "i(vdd)", source),
    }
    figures["vtp_v"] = abs(printed(output, f"@n.x0.{pull_down}.nsg13_lv_pmos[vth]", source)) if pull_down else 0.0
    figures["equation6_v"] = vdd - figures["vtn_v"] - figures["vtp_v"]
    return figures


def share_timing(header, cells, instance, load, wire, length_um, gbps, vdd, folder):
    """Pulse width, overlap of pulse and enable, and the share time constant of one share cell on one segment.

    The cell drives one segment into the low-swing cell, from a pair that changes
    once after the DC state. The time constant takes the near-end difference as
    an exponential decay from the pulse's opening to its closing.
    """
    bit = 1e-9 / gbps
    ramp = link.RAMP_PS * 1e-12
    lines = [f"* share timing at {length_um:g} um", f'.include "{header}"', f'.include "{cells}"']
    lines += ladder.pair_subckt("segment", wire, length_um)
    lines += [f"vdd VDD 0 {vdd:g}", "vss VSS 0 0",
              f"va A 0 pwl(0 {vdd:g} {bit:g} {vdd:g} {bit + ramp:g} 0)",
              f"vb A_N 0 pwl(0 0 {bit:g} 0 {bit + ramp:g} {vdd:g})",
              f"x0 A A_N Z Z_N VSS VDD VSS {instance}",
              "xw Z Z_N FP FN VSS segment",
              f"x1 FP FN Y Y_N VSS VDD VSS {load}",
              f".option {OPTIONS} klu method=gear", ".control", "set num_threads=1", "set wr_singlescale",
              f"tran {bit / 200:g} {3 * bit:g}",
              f"wrdata share_timing.txt {' '.join(SHARE_TRACES)}",
              f"echo {DONE}", "quit", ".endc", ".end"]
    name = f"share_timing_{length_um:g}"
    data = os.path.join(folder, "share_timing.txt")
    if os.path.exists(data):
        os.remove(data)
    run(lines, folder, name)
    time_axis, traces = measure.read_wrdata(data, SHARE_TRACES)
    measure.require_span(data, time_axis, 3 * bit)
    return share_figures(time_axis, traces, vdd, bit)


# The input falls, so the pulse of a rising RP opens
SHARE_TRACES = ("v(z)", "v(z_n)", "v(x0.p2)", "v(x0.xc.en)")


def share_figures(time_axis, traces, vdd, start):
    """Pulse, enable and time constant of the first share after start."""
    pulse, enable = traces["v(x0.p2)"], traces["v(x0.xc.en)"]
    pulse_on = measure.crossing(time_axis, pulse, vdd / 2, True, start)
    pulse_off = measure.crossing(time_axis, pulse, vdd / 2, False, pulse_on)
    enable_off = measure.crossing(time_axis, enable, vdd / 2, False, start)
    enable_on = measure.crossing(time_axis, enable, vdd / 2, True, enable_off)

    # Time constant from the near-end difference while the pulse is open
    near = [a - b for a, b in zip(traces["v(z)"], traces["v(z_n)"])]
    initial = measure.sample(time_axis, near, pulse_on)
    if initial <= 0:
        raise StageError(f"the near-end difference is {initial:.3g} V when the pulse opens, so nothing is shared")
    final = measure.sample(time_axis, near, pulse_off)
    if final <= 0:
        raise StageError(f"the near-end difference crosses zero inside the pulse ({final:.3g} V at its end)")
    width = pulse_off - pulse_on
    time_constants = math.log(initial / final)
    values = {"pulse_on": pulse_on, "pulse_off": pulse_off, "enable_off": enable_off, "enable_on": enable_on}
    return {
        "pulse_ps": 1e12 * width,
        "tau_ps": 1e12 * width / time_constants,
        "pulse_over_tau": time_constants,
        "equalised": 1 - final / initial,
        # Positive when the stage is off before the pulse opens and after it closes
        "lead_ps": 1e12 * (values["pulse_on"] - values["enable_off"]),
        "lag_ps": 1e12 * (values["enable_on"] - values["pulse_off"]),
    }


def gate_energy(header, kind, width_um, vdd, level, folder):
    """Energy drawn from VDD to open and close one share pulse's gates, with both channel ends at level."""
    lines = [f"* share gate of {kind} {width_um:g} um", f'.include "{header}"',
             f"vdd VDD 0 {vdd:g}", "vss VSS 0 0", f"vl L 0 {level:g}",
             f"vgn GN 0 pwl(0 0 100p 0 200p {vdd:g})",
             f"xn L GN L VSS sg13_lv_nmos w={width_um:g}u l=0.13u ng={max(1, int(width_um // 2))}"]
    traces = ["i(vgn)"]
    if kind == "share_tg":
        # The PMOS gate falls as the pulse opens and draws its charge from VDD when it closes
        lines += [f"vgp GP 0 pwl(0 0 100p 0 200p {vdd:g})",
                  f"xp L GP L VDD sg13_lv_pmos w={2 * width_um:g}u l=0.13u ng={max(1, int(width_um))}"]
        traces.append("i(vgp)")
    elif kind != "share":
        raise StageError(f"no share device known for the variant '{kind}'")
    lines += [f".option {OPTIONS}", ".control", "set num_threads=1", "set wr_singlescale", "tran 1p 1n",
              f"wrdata gate.txt {' '.join(traces)}", f"echo {DONE}", "quit", ".endc", ".end"]
    data = os.path.join(folder, "gate.txt")
    if os.path.exists(data):
        os.remove(data)
    run(lines, folder, f"gate_{kind}_{width_um:g}")
    time_axis, values = measure.read_wrdata(data, traces)
    measure.require_span(data, time_axis, 1e-9)

    # A source's current is into its positive node, so charge delivered is its negative
    charge = sum(-measure.integrate(time_axis, values[trace], 0.0, 1e-9) for trace in traces)
    return {"gate_charge_fc": 1e15 * charge, "gate_energy_fj": 1e15 * charge * vdd}
