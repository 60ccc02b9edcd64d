"""The Verilog-A model against the transistors at one corner, with its parameters from runs at that corner."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from aafmeas import amplifier, passives, response

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path("build/model/aaf.osdi")
INPUT_DC = 1.1
LOAD_OHM = 10e3
LOAD_F = 20e-12
NOMINAL_HZ = {"fast": 1e6, "slow": 1e5}
RESISTANCE_HZ = 10.0
# dc across each mim role in the fast range
MIM_BIAS = {"c1": (INPUT_DC, INPUT_DC), "c2": (INPUT_DC, 0.0), "c1b": (INPUT_DC, INPUT_DC),
            "c2b": (INPUT_DC, INPUT_DC)}

# terms that DR-5 names, set to zero in the recorded run without them
DR5_ZERO = ("cx_vss", "cx_out", "cxy", "cy_vss", "cy_out", "cs1_vss", "cs1_out", "cs2_vss", "cs2_out",
            "rsw1", "rsw2")
ERROR = re.compile(r"^\s*(error|.*\berror:)", re.IGNORECASE)


def number(value):
    return f"{value:.10g}"


class Simulator:
    def __init__(self, folder, header=None, netlist=None):
        self.folder = Path(folder).resolve()
        self.header = header
        self.netlist = netlist

    def includes(self, cells=False):
        lines = [f".include {self.header}"]
        if cells:
            lines += [f".include {self.netlist}", f".include {ROOT / 'cells' / 'aaf.spice'}"]
        return "\n".join(lines)

    def run(self, name, deck, outputs):
        """Write and run one deck, and return its data files once ngspice ran cleanly and wrote each."""
        deck_path = self.folder / f"{name}.sp"
        log_path = self.folder / f"{name}.log"
        paths = [self.folder / output for output in outputs]
        for path in paths:
            path.unlink(missing_ok=True)
        deck_path.write_text(deck)
        with log_path.open("w") as log:
            result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=self.folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        text = log_path.read_text(errors="replace")
        if result.returncode != 0:
            raise RuntimeError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
        errors = [line.strip() for line in text.split("\n") if ERROR.match(line)]
        if errors:
            raise RuntimeError(f"{name}: {errors[0]} (see {log_path})")

        # a transient operating point leaves the core on some state that no analysis should trust
        if "transient op" in text.lower():
            raise RuntimeError(f"{name}: the operating point was reached only through the transient fallback")
        missing = [path.name for path in paths if not path.is_file()]
        if missing:
            raise RuntimeError(f"{name}: ngspice wrote no {', '.join(missing)}, see {log_path}")
        return [response.read(path) for path in paths]


CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
{body}
.endc
.end
"""


def passives_deck(simulator, filter_):
    lines = ["* passives of aaf, one of each geometry at the corner", simulator.includes(), ""]
    saves_low, saves_high = [], []
    for index, (w, l, b) in enumerate(filter_.resistor_geometries()):
        lines += [f"* rppd w={number(w)} l={number(l)} b={number(b)}, across and along",
                  f"xra{index} ra{index} rb{index} 0 rppd w={number(w)} l={number(l)} b={number(b)}",
                  f"vra{index} ra{index} 0 dc {INPUT_DC} ac 1",
                  f"vrb{index} rb{index} 0 dc {INPUT_DC}",
                  f"xrc{index} rc{index} rc{index} 0 rppd w={number(w)} l={number(l)} b={number(b)}",
                  f"vrc{index} rc{index} 0 dc {INPUT_DC} ac 1"]
        saves_low.append(f"let r{index} = i(vrb{index})")
        saves_high.append(f"let r{index} = -i(vrc{index})")
    for index, (role, (w, l)) in enumerate(filter_.mim_geometries()):
        plus, minus = MIM_BIAS[role]
        lines += [f"* cap_cmim of {role}, w={number(w)} l={number(l)}",
                  f"xm{index} ma{index} mb{index} cap_cmim w={number(w)} l={number(l)}",
                  f"vma{index} ma{index} 0 dc {plus} ac 1",
                  f"vmb{index} mb{index} 0 dc {minus}"]
        saves_high.append(f"let m{index} = -i(vma{index})")

    def save(name, lets):
        vectors = " ".join(f"real({let.split()[1]}) imag({let.split()[1]})" for let in lets)
        return "\n".join(lets) + f"\nwrdata {name} {vectors}"

    body = "\n".join(["ac lin 1 1e3 1e3", save("passives_low.dat", saves_low),
                      "ac lin 1 1e6 1e6", save("passives_high.dat", saves_high)])
    return "\n".join(lines) + "\n\n" + CONTROL.format(body=body)


def measure_passives(simulator, filter_):
    """Resistance and substrate capacitance of each rppd geometry, capacitance of each mim geometry."""
    low, high = simulator.run("passives", passives_deck(simulator, filter_),
                              ["passives_low.dat", "passives_high.dat"])
    omega = 2 * np.pi * high["frequency"][0]
    segments, mims = {}, {}
    for index, geometry in enumerate(filter_.resistor_geometries()):
        conductance = low[f"r{index}"][0].real
        resistance = 1 / conductance if conductance > 0 else -1.0
        capacitance = high[f"r{index}"][0].imag / omega
        if not (np.isfinite(resistance) and resistance > 0 and capacitance >= 0):
            raise ValueError(f"rppd {geometry}: {resistance:.6g} Ohm and {capacitance:.6g} F make no resistor")
        segments[geometry] = (resistance, capacitance)
    for index, key in enumerate(filter_.mim_geometries()):
        capacitance = high[f"m{index}"][0].imag / omega
        if not capacitance > 0:
            raise ValueError(f"cap_cmim {key}: {capacitance:.6g} F is no capacitor")
        mims[key] = capacitance

    values = {}
    for name, chain in (("r1", filter_.r1), ("r2", filter_.r2)):
        values[name] = sum(1 / sum(1 / segments[geometry][0] for geometry in group) for group in chain)
        values["c" + name] = sum(segments[geometry][1] for group in chain for geometry in group)
    for role in ("c1", "c2", "c1b", "c2b"):
        values[role] = sum(mims[(role, geometry)] for geometry in filter_.mims.get(role, []))
    return values


def stability_deck(simulator, shield):
    return f"""* aaf_core as a follower into the load, loop broken at inn
{simulator.includes(cells=True)}

vdd vdd 0 {{vdd}}
ib 0 ibias 10u
cib ibias 0 2p
vcm inp 0 {INPUT_DC}
vfast fsrc 0 {{vdd}}
rfast fsrc fast 1k
xcore vdd 0 ibias inp inn out inp c1s c2s fast aaf_core
rload out 0 {number(LOAD_OHM)}
cload out 0 {number(LOAD_F)}
cshield out 0 {number(shield)}
lbreak out inn 1g
cbreak inn inject 1
vinject inject 0 dc 0 ac 1
iout 0 out dc 0 ac 0

""" + CONTROL.format(body="""ac dec 50 1 1g
let loop = -v(out)/v(inn)
wrdata amplifier_loop.dat real(loop) imag(loop)
alter lbreak = 1e-12
alter cbreak = 1e-18
alter @vinject[acmag] = 0
alter @iout[acmag] = 1
ac dec 50 1 1g
let zout = v(out)
wrdata amplifier_zout.dat real(zout) imag(zout)""")


def measure_amplifier(simulator, shield):
    loop, zout = simulator.run("amplifier", stability_deck(simulator, shield),
                               ["amplifier_loop.dat", "amplifier_zout.dat"])
    measured = amplifier.figures(loop["frequency"], loop["loop"], zout["frequency"], zout["zout"])
    load = amplifier.Load(LOAD_OHM, LOAD_F + shield)
    return measured, amplifier.fit(measured, load), load


ROLES = {"x": "1 V on x", "y": "1 V on inp", "p": "a drive on each floating plate"}


def core_deck(simulator, selected, role, shield):
    """aaf_core alone at its operating point in one range, with one drive.

    In the fast range the port drives hold c1s on x and c2s on inp, as the banks do at signal frequencies,
    and the keepers are read with each plate driven at the dc level of its top plate. A core whose plates
    hang on the keepers alone needed ngspice's transient fallback at slow_cold. In the slow range a test
    current into each plate gives the switches. Every drive has a deck of its own, because ngspice solves
    the operating point of two cores together several times slower than one after the other.
    """
    fast = selected == "fast"
    c1s, c2s = ("x", "y") if fast and role != "p" else ("c1s", "c2s")
    lines = [f"* aaf_core in the {selected} range with {ROLES[role]}", simulator.includes(cells=True), "",
             "vdd vdd 0 {vdd}", "ib 0 ibias 10u", "cib ibias 0 2p",
             f"vfast fsrc 0 {'{vdd}' if fast else 0}", "rfast fsrc fast 1k",
             f"xcore vdd 0 ibias y out out x {c1s} {c2s} fast aaf_core",
             f"vx x 0 dc {INPUT_DC} ac {1 if role == 'x' else 0}",
             f"vy y 0 dc {INPUT_DC} ac {1 if role == 'y' else 0}",
             f"rload out 0 {number(LOAD_OHM)}", f"cload out 0 {number(LOAD_F + shield)}"]
    if role == "p" and fast:
        lines += [f"vp1 c1s 0 dc {INPUT_DC} ac 1", f"vp2 c2s 0 dc {INPUT_DC} ac 1"]
        frequency = RESISTANCE_HZ
        lets = ["let plate_1 = -1 / i(vp1)", "let plate_2 = -1 / i(vp2)"]
    elif role == "p":
        lines += ["i1 0 c1s dc 0 ac 1", "i2 0 c2s dc 0 ac 1"]
        frequency = RESISTANCE_HZ
        lets = ["let plate_1 = v(c1s) - v(out)", "let plate_2 = v(c2s)"]
    else:
        frequency = NOMINAL_HZ[selected]
        lets = ["let ix = -i(vx)", "let iy = -i(vy)", "let vo = v(out)"]
    vectors = " ".join(f"real({let.split()[1]}) imag({let.split()[1]})" for let in lets)
    body = "\n".join([f"ac lin 1 {number(frequency)} {number(frequency)}", *lets,
                      f"wrdata core_{selected}_{role}.dat {vectors}"])
    return "\n".join(lines) + "\n\n" + CONTROL.format(body=body)


def node_capacitance(frequency, drive_x, drive_y):
    """Capacitance at x and y from the currents of the port sources, with out following y.

    drive_x and drive_y are (ix, iy, vout) with 1 V on x alone and on y alone. Returns the capacitance
    from x to vss, x to out and x to y, and at y to vss with out following y.
    """
    omega = 2 * np.pi * frequency
    ix1, iy1, out1 = drive_x
    ix2, iy2, out2 = drive_y
    if abs(out2) < 0.5:
        raise ValueError(f"out follows y by {abs(out2):.3g} only, so the core is no follower")
    xy = -(iy1 / (1j * omega)).real
    x_out = ((-ix2 / (1j * omega) - xy) / out2).real
    x_vss = (ix1 / (1j * omega) - x_out * (1 - out1) - xy).real
    y_vss = (iy2 / (1j * omega)).real - xy
    return {"x_vss": float(x_vss), "x_out": float(x_out), "xy": float(xy), "y_vss": float(y_vss)}


def measure_cores(simulator, shield):
    cores = {}
    for selected in ("fast", "slow"):
        data = {}
        for role in ROLES:
            data[role], = simulator.run(f"core_{selected}_{role}", core_deck(simulator, selected, role, shield),
                                        [f"core_{selected}_{role}.dat"])
        drives = [tuple(data[role][part][0] for part in ("ix", "iy", "vo")) for role in ("x", "y")]
        values = node_capacitance(data["x"]["frequency"][0], *drives)
        for plate in ("1", "2"):
            values[f"plate_{plate}"] = float(data["p"][f"plate_{plate}"][0].real)
            if not values[f"plate_{plate}"] > 0:
                raise ValueError(f"{selected} range: {values[f'plate_{plate}']:.6g} Ohm from plate c{plate}s "
                                 "is no resistance")
        cores[selected] = values
    return cores


def parameters(passive, cores, amp, filter_):
    """Model parameters of each range."""
    plain = filter_.plain
    common = dict(passive)
    common.update({name: plain.get(name, 0.0) for name in ("cy_out", "cs1_vss", "cs1_out", "cs2_vss", "cs2_out",
                                                         "cout")})
    common.update({"rsw1": cores["slow"]["plate_1"], "rsw2": cores["slow"]["plate_2"],
                   "rk1": cores["fast"]["plate_1"], "rk2": cores["fast"]["plate_2"],
                   "a0": amp.a0, "fp1": amp.fp1, "fz": amp.fz, "fp2": amp.fp2,
                   "rout_dc": amp.rout_dc, "rout_hf": amp.rout_hf})
    ranges = {}
    for selected in ("fast", "slow"):
        core = cores[selected]
        values = dict(common)
        values["fast"] = 1 if selected == "fast" else 0
        values["cx_vss"] = core["x_vss"] + plain.get("cx_vss", 0.0)
        values["cx_out"] = core["x_out"] + plain.get("cx_out", 0.0)
        values["cxy"] = core["xy"] + plain.get("cxy", 0.0)
        values["cy_vss"] = core["y_vss"] + plain.get("cy_vss", 0.0)
        ranges[selected] = values
    return ranges


def model_card(name, values):
    text = " ".join(f"{key}={values[key]}" if key == "fast" else f"{key}={number(values[key])}"
                    for key in sorted(values))
    return f".model {name} aaf {text}"


def model_deck(osdi, ranges, output, points=100, start=1e3, stop=100e6):
    lines = ["* aaf model, ac response in both ranges"]
    for selected in ("fast", "slow"):
        tag = selected[0]
        lines += ["", f"vin{tag} src{tag} 0 dc {INPUT_DC} ac 1", f"rsrc{tag} src{tag} in{tag} 50",
                  f"n{selected} in{tag} out{tag} 0 aaf_{selected}",
                  f"rload{tag} out{tag} 0 {number(LOAD_OHM)}", f"cload{tag} out{tag} 0 {number(LOAD_F)}",
                  model_card(f"aaf_{selected}", ranges[selected])]
    body = f"""pre_osdi {osdi}
ac dec {points} {number(start)} {number(stop)}
let fast = db(v(outf)/v(inf))
let slow = db(v(outs)/v(ins))
wrdata {output} fast slow"""
    return "\n".join(lines) + "\n\n" + CONTROL.format(body=body)


def run_model(simulator, ranges, name="model", **sweep):
    osdi = ROOT / OSDI
    if not osdi.is_file():
        raise ValueError(f"{osdi}: no compiled model (make model)")
    data, = simulator.run(name, model_deck(osdi, ranges, f"{name}_ac.dat", **sweep), [f"{name}_ac.dat"])
    return data


def transistor_deck(simulator):
    return f"""* aaf ac response, fast and slow range
{simulator.includes(cells=True)}

vdd vdd 0 {{vdd}}
ib 0 ibias 10u
cib ibias 0 2p
vin src 0 dc {INPUT_DC} ac 1
rsrc src in 50
vfast fsrc 0 {{vdd}}
rfast fsrc fast 1k
xdut vdd 0 in out ibias fast aaf
rload out 0 {number(LOAD_OHM)}
cload out 0 {number(LOAD_F)}

""" + CONTROL.format(body="""ac dec 100 1k 100meg
let fast = db(v(out)/v(in))
wrdata transistor_fast.dat fast
alter vfast dc=0
ac dec 100 1k 100meg
let slow = db(v(out)/v(in))
wrdata transistor_slow.dat slow""")


def write_magnitude(path, frequency, fast, slow, source):
    rows = "\n".join(f"{f:.8g},{a:.6f},{b:.6f}" for f, a, b in zip(frequency, fast, slow))
    path.write_text(f"# {source}\nfrequency_hz,fast_db,slow_db\n{rows}\n")


def errors(model_fc, transistor_fc):
    return {selected: 100 * abs(model_fc[selected] / transistor_fc[selected] - 1) for selected in ("fast", "slow")}


def characterise(folder, header, netlist, corner):
    simulator = Simulator(folder, header, netlist)
    filter_ = passives.read(ROOT / "cells" / "aaf.spice")
    shield = filter_.plain.get("cout", 0.0)

    measured, amp, load = measure_amplifier(simulator, shield)
    passive = measure_passives(simulator, filter_)
    cores = measure_cores(simulator, shield)
    ranges = parameters(passive, cores, amp, filter_)

    model = run_model(simulator, ranges)
    fast, slow = simulator.run("transistor", transistor_deck(simulator), ["transistor_fast.dat", "transistor_slow.dat"])
    if not np.array_equal(fast["frequency"], slow["frequency"]):
        raise ValueError("the two transistor runs have different frequencies")

    model_fc = {selected: response.corner_hz(model["frequency"], model[selected]) for selected in ("fast", "slow")}
    transistor_fc = {"fast": response.corner_hz(fast["frequency"], fast["fast"]),
                     "slow": response.corner_hz(slow["frequency"], slow["slow"])}

    write_magnitude(simulator.folder / "model_ac.csv", model["frequency"], model["fast"], model["slow"],
                    f"model at {corner}, generated by python3 -m aafmeas.model")
    write_magnitude(simulator.folder / "transistor_ac.csv", fast["frequency"], fast["fast"], slow["slow"],
                    f"transistors at {corner} (aaf_core extracted), generated by python3 -m aafmeas.model")
    record = {"corner": corner, "ranges": ranges, "model_fc_hz": model_fc, "transistor_fc_hz": transistor_fc,
              "amplifier": {key: value for key, value in measured.items() if key not in ("zout", "zout_low")}}
    (simulator.folder / "parameters.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")

    fitted_unity, fitted_margin = amplifier.unity(np.logspace(0, 9, 901), amp.loop(np.logspace(0, 9, 901), load))
    figures = {"amp_gain_db": measured["gain_db"], "amp_unity_hz": measured["unity_hz"],
               "amp_phase_margin_deg": measured["phase_margin_deg"]}
    for frequency, value in measured["zout"].items():
        figures[f"amp_zout_{frequency / 1e6:g}m_ohm"] = abs(value)
        figures[f"fit_zout_{frequency / 1e6:g}m_ohm"] = abs(amp.zout(frequency, load))
    figures.update({"fit_unity_hz": fitted_unity, "fit_phase_margin_deg": fitted_margin,
                    "a0_db": 20 * np.log10(amp.a0), "fp1_hz": amp.fp1, "fz_hz": amp.fz, "fp2_hz": amp.fp2,
                    "rout_dc_ohm": amp.rout_dc, "rout_hf_ohm": amp.rout_hf})
    fast_values, slow_values = ranges["fast"], ranges["slow"]
    figures.update({"r1_ohm": passive["r1"], "r2_ohm": passive["r2"], "cr1_ff": passive["cr1"] * 1e15,
                    "cr2_ff": passive["cr2"] * 1e15, "c1_pf": passive["c1"] * 1e12, "c2_pf": passive["c2"] * 1e12,
                    "c1b_pf": passive["c1b"] * 1e12, "c2b_pf": passive["c2b"] * 1e12})
    for selected, values in (("fast", fast_values), ("slow", slow_values)):
        for name in ("cx_vss", "cx_out", "cxy", "cy_vss"):
            figures[f"{name}_{selected}_ff"] = values[name] * 1e15
    figures.update({name + "_ff": fast_values[name] * 1e15
                    for name in ("cy_out", "cs1_vss", "cs1_out", "cs2_vss", "cs2_out")})
    figures.update({"cout_pf": fast_values["cout"] * 1e12, "rsw1_ohm": fast_values["rsw1"],
                    "rsw2_ohm": fast_values["rsw2"], "rk1_kohm": fast_values["rk1"] / 1e3,
                    "rk2_kohm": fast_values["rk2"] / 1e3})
    error = errors(model_fc, transistor_fc)
    figures.update({"model_fc_fast_hz": model_fc["fast"], "model_fc_slow_hz": model_fc["slow"],
                    "transistor_fc_fast_hz": transistor_fc["fast"], "transistor_fc_slow_hz": transistor_fc["slow"],
                    "fc_error_fast_pct": error["fast"], "fc_error_slow_pct": error["slow"]})
    return figures


def without_dr5_terms(folder):
    """The model of a finished run again, with the node capacitance at X and Y and the switches at zero."""
    record_path = Path(folder) / "parameters.json"
    if not record_path.is_file():
        raise ValueError(f"{record_path}: no such file (run the model bench first)")
    record = json.loads(record_path.read_text())
    ranges = {selected: dict(record["ranges"][selected]) for selected in ("fast", "slow")}
    for values in ranges.values():
        for name in DR5_ZERO:
            values[name] = 0.0
    model = run_model(Simulator(folder), ranges, name="model_dr5")
    model_fc = {selected: response.corner_hz(model["frequency"], model[selected]) for selected in ("fast", "slow")}
    transistor_fc = record["transistor_fc_hz"]
    error = errors(model_fc, transistor_fc)
    return {"dr5_model_fc_fast_hz": model_fc["fast"], "dr5_model_fc_slow_hz": model_fc["slow"],
            "transistor_fc_fast_hz": transistor_fc["fast"], "transistor_fc_slow_hz": transistor_fc["slow"],
            "dr5_fc_error_fast_pct": error["fast"], "dr5_fc_error_slow_pct": error["slow"]}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dr5", type=Path, metavar="DIR",
                        help="run the model of a finished bench folder again without the DR-5 terms")
    args = parser.parse_args(argv)

    try:
        if args.dr5:
            figures = without_dr5_terms(args.dr5)
        else:
            environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "CORNER")}
            missing = [f"SIGNOFF_{name}" for name, value in environment.items() if not value]
            if missing:
                raise ValueError(f"{', '.join(missing)} not set (the command runs under signoff)")
            for name in ("HEADER", "NETLIST"):
                if not Path(environment[name]).is_file():
                    raise ValueError(f"SIGNOFF_{name}: {environment[name]} is no file")
            figures = characterise(Path(environment["DIR"]), Path(environment["HEADER"]).resolve(),
                                   Path(environment["NETLIST"]).resolve(), environment["CORNER"])
            figures["cpu_s"] = cpu_seconds()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
