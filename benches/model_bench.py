#!/usr/bin/env python3
"""Pocalm model bench: block parameters, the model's open loop and the transistors'."""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossover  # noqa: E402

# step of the DC differences (V) and frequency of the admittances (Hz)
STEP_V = 1e-3
ADMITTANCE_HZ = 1e6

# open-loop frequencies of the model run (Hz)
MODEL_FREQUENCIES = [10e3, 30e3, 100e3, 200e3, 400e3, 700e3, 1e6, 1.4e6, 2e6, 2.8e6, 4e6,
                     5.6e6, 8e6, 11e6, 16e6, 22e6, 32e6]
MODEL_STEP_NS = 2.0

# DC sweep of both gates into 16 ohm (V), fitted where OUT stays within NL_REACH_V
SWEEP_V = 0.8
SWEEP_STEP_V = 0.02
NL_REACH_V = 0.7
NL_ORDER = 7

# cut pins: cell, port, net that the port must sit on, new name
CUTS = [("stage1", "inn", "inn", "s1_inn"), ("stage1", "x1", "x1", "s1_x1"),
        ("stage2", "gp", "gp", "s2_gp"), ("stage2", "gn", "gn", "s2_gn"),
        ("output_stage", "gp", "gp", "o_gp"), ("output_stage", "gn", "gn", "o_gn"),
        ("output_stage", "OUT", "OUT", "o_out"),
        ("compensation", "x1", "x1", "c_x1"), ("compensation", "gp", "gp", "c_gp"),
        ("compensation", "gn", "gn", "c_gn"), ("compensation", "OUT", "OUT", "c_out")]
CUT_PORTS = [cut[3] for cut in CUTS] + ["x1", "gp", "gn", "inn", "vcb"]

# awake driver, loop closed
TOP_PORTS = ("VDD 0 VDDD IN OUT HPCS IREF EN bias_en_d floor_en_d handover_d unclamp_d unmute_d "
             "ready_p_d ready_n_d asleep_d OUT ps psf ns nsf VDDO VSSO")


def progress(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


# read the port lists of every subcircuit in a netlist
def subckt_ports(text):
    ports = {}
    for line in join_continuations(text):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def cut_core(core_text, ports):
    """The analog core as subcircuit pocalm_cut, with the stage and compensation pins in
    CUTS moved onto nets of their own and brought out as ports."""
    lines = join_continuations(core_text)
    out = []
    done = set()
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1] == "pocalm_analog":
            out.append(" ".join([".subckt", "pocalm_cut"] + fields[2:] + CUT_PORTS))
            continue
        if fields and fields[0].lower() == ".ends":
            out.append(".ends pocalm_cut")
            continue
        if fields and fields[0][0] in "xX" and fields[-1] in ports:
            cell = fields[-1]
            nodes = fields[1:-1]
            pins = ports[cell]
            if len(nodes) != len(pins):
                raise MeasureError(f"instance {fields[0]} of {cell} has {len(nodes)} nodes for {len(pins)} ports")
            for cut_cell, port, net, name in CUTS:
                if cut_cell != cell:
                    continue
                index = pins.index(port)
                if nodes[index] != net:
                    raise MeasureError(f"{cell} port {port} sits on {nodes[index]}, not {net}")
                nodes[index] = name
                done.add((cut_cell, port))
            line = " ".join([fields[0]] + nodes + [cell])
        out.append(line)
    missing = [f"{cell}.{port}" for cell, port, _, _ in CUTS if (cell, port) not in done]
    if missing:
        raise MeasureError("the core has no pin " + ", ".join(missing))
    return "\n".join(out) + "\n"


def deck_head(title, header, netlist, root):
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        ".include pocalm_cut.spice",
        f".include {root}/benches/lib/sources.spice",
        f".include {root}/benches/lib/fixture.spice",
        "* shunt for the awake operating point, at most 1.9 nA from each node",
        ".option rshunt=1e9",
        f".include {root}/benches/lib/meters.spice",
        "rload OUT cm 16",
        "cload OUT cm 100p",
        f"xdut {TOP_PORTS} {' '.join(CUT_PORTS)} pocalm_cut",
        ""])


CLOSED_JOINS = """* every cut pin joined back to its net
vj_s1i s1_inn inn 0
vj_s1x s1_x1 x1 0
vj_s2p s2_gp gp 0
vj_s2n s2_gn gn 0
vj_ogp gp o_gp 0
vj_ogn gn o_gn 0
vj_oout o_out OUT 0
vj_cx x1 c_x1 0
vj_cgp gp c_gp 0
vj_cgn gn c_gn 0
vj_cout c_out OUT 0
"""

OP_NODES = ["x1", "gp", "gn", "out", "inn", "vcb", "hpcs"]


FEEDBACK_ALONE = """* the feedback cell alone, IN at 1 V, inn at 0.5 V, mid and OUT held at 0
xfb_alone fb_in fb_mid fb_inn fb_out 0 feedback
vfb_in fb_in 0 1
vfb_mid fb_mid 0 0
vfb_inn fb_inn 0 0.5 ac 1
vfb_out fb_out 0 0
"""


def op_deck(header, netlist, root):
    """Operating point of the closed inverter, every node of it written out, and its
    open-loop gain."""
    echo = " ".join(f"{node} $&v({node})" for node in OP_NODES)
    return deck_head("Pocalm model bench, operating point", header, netlist, root) + CLOSED_JOINS + \
        FEEDBACK_ALONE + f"""
vin IN cm 0 ac 1

.control
op
let idd = -i(vdd)
let imn = i(vmn) - i(vns)
let r_in1 = 1/(-i(vfb_in))
let r_in2 = 0.5/(i(vfb_mid) - 1/r_in1)
let r_f = 0.5/i(vfb_out)
echo "{echo} idd $&idd imn $&imn r_in1 $&r_in1 r_in2 $&r_in2 r_f $&r_f" > closed_op.txt
print all > closed_nodes.txt
ac dec 20 1e3 1e8
let ar = real(v(out))
let ai = imag(v(out))
let dr = real(v(vcb) - v(inn))
let di = imag(v(vcb) - v(inn))
let fr = real(i(vfb_out))
let fi = imag(i(vfb_out))
wrdata closed_ac.txt ar ai dr di fr fi
.endc

.end
"""


def nodesets(path):
    """.nodeset lines for every node voltage that ngspice printed."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    lines = []
    for line in open(path):
        found = re.match(r"^(\S+) = (\S+)$", line.strip())
        if found and "#" not in found.group(1) and not found.group(1).startswith("@"):
            lines.append(f".nodeset v({found.group(1)})={found.group(2)}")
    if len(lines) < 50:
        raise MeasureError(f"{path} holds only {len(lines)} node voltages")
    return "\n".join(lines) + "\n"


def stage3_deck(header, netlist, root, op, hints, sweep_v, sweep_step):
    """Both gates swept together from the operating point, with stage1 and stage2 held
    and OUT free into 16 ohm || 100 pF and the feedback resistor."""
    return deck_head("Pocalm model bench, output stage into 16 ohm", header, netlist, root) + f"""
* stage1 and stage2 held, the gates stacked on one swept source
vh_s1 s1_x1 0 {op["x1"]:.9g}
vx1 x1 0 {op["x1"]:.9g}
vs1i s1_inn inn 0
vh_gp s2_gp 0 {op["gp"]:.9g}
vh_gn s2_gn 0 {op["gn"]:.9g}
vgate gate 0 0
vgp gp gate {op["gp"]:.9g}
vgn gn gate {op["gn"]:.9g}
vo_gp gp o_gp 0
vo_gn gn o_gn 0
vj_oout o_out OUT 0
vc_x1 x1 c_x1 0
vc_gp gp c_gp 0
vc_gn gn c_gn 0
vc_out OUT c_out 0
vin IN cm 0
{hints}
.control
dc vgate 0 {sweep_v} {sweep_step}
wrdata stage3_up.txt v(gate) v(out) v(hpcs) i(vj_oout)
dc vgate 0 {-sweep_v} {-sweep_step}
wrdata stage3_down.txt v(gate) v(out) v(hpcs) i(vj_oout)
.endc

.end
"""


# sources of the held deck: name, node +, node -, value key
HOLDS = [("vh_s1", "s1_x1", "0", "x1"), ("vx1", "x1", "0", "x1"),
         ("vh_gp", "s2_gp", "0", "gp"), ("vh_gn", "s2_gn", "0", "gn"),
         ("vgp", "gp", "0", "gp"), ("vgn", "gn", "0", "gn"),
         ("vh_out", "o_out", "0", "out"), ("vout", "OUT", "0", "out"),
         ("vs1i", "s1_inn", "inn", None),
         ("vo_gp", "gp", "o_gp", None), ("vo_gn", "gn", "o_gn", None),
         ("vc_x1", "x1", "c_x1", None), ("vc_gp", "gp", "c_gp", None),
         ("vc_gn", "gn", "c_gn", None), ("vc_out", "OUT", "c_out", None)]
# swept in turn for the DC differences
SWEPT = ["vs1i", "vh_s1", "vx1", "vh_gp", "vh_gn", "vgp", "vgn", "vh_out"]
# driven in turn for the admittances
DRIVEN = ["vs1i", "vh_s1", "vx1", "vh_gp", "vh_gn", "vgp", "vgn", "vh_out"]
CURRENTS = ["vh_s1", "vx1", "vh_gp", "vh_gn", "vgp", "vgn", "vh_out", "vs1i", "vc_x1", "vc_gp", "vc_gn",
            "vo_gp", "vo_gn"]
VOLTAGES = ["s1_inn", "s1_x1", "x1", "s2_gp", "s2_gn", "gp", "gn", "o_out"]


def held_deck(header, netlist, root, op, hints):
    """Every stage output pin and every net held at its operating point, and each
    source stepped and driven in turn."""
    lines = [deck_head("Pocalm model bench, held nodes", header, netlist, root)]
    lines.append("* pins and nets held at the operating point")
    for name, plus, minus, key in HOLDS:
        value = 0.0 if key is None else op[key]
        lines.append(f"{name} {plus} {minus} dc {value:.9g} ac 0")
    lines.append("vin IN cm 0")
    lines.append(hints)
    lines.append(".control")
    saved = " ".join(f"i({name})" for name in CURRENTS) + " " + " ".join(f"v({node})" for node in VOLTAGES)
    keys = dict((hold[0], hold[3]) for hold in HOLDS)
    for name in SWEPT:
        centre = 0.0 if keys[name] is None else op[keys[name]]
        lines.append(f"dc {name} {centre - STEP_V:.9g} {centre + STEP_V:.9g} {STEP_V:.9g}")
        lines.append(f"wrdata dc_{name}.txt {saved}")
    parts = []
    for current in CURRENTS:
        parts += [f"real(i({current}))", f"imag(i({current}))"]
    parts += ["real(v(s1_inn))", "imag(v(s1_inn))"]
    for name in DRIVEN:
        lines.append(f"alter {name} ac = 1")
        lines.append(f"ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}")
        lines.append(f"wrdata ac_{name}.txt " + " ".join(parts))
        lines.append(f"alter {name} ac = 0")
    lines.append(".endc")
    lines.append("")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def write_spiceinit(folder, pdk_root):
    osdi = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(osdi, model)
        if not os.path.isfile(path):
            raise MeasureError(f"missing {path}")
        lines.append(f"osdi '{path}'")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_ngspice(folder, deck_name):
    log = deck_name.replace(".sp", ".log")
    progress(f"ngspice {deck_name}")
    with open(os.path.join(folder, log), "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(folder, log)).read()
    if status != 0:
        raise MeasureError(f"ngspice {deck_name} exited with {status}; see {log}")
    for pattern in (r"(?im)^\s*error", r"simulation\(s\) aborted", r"(?i)timestep too small",
                    r"(?i)no convergence", r"(?i)doAnalyses: .*"):
        found = re.search(pattern, text)
        if found:
            raise MeasureError(f"ngspice {deck_name}: '{found.group(0).strip()}'; see {log}")


# read a file of name value pairs
def read_pairs(path, names):
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    fields = open(path).read().split()
    if not fields or len(fields) % 2:
        raise MeasureError(f"{path}: garbled")
    values = {}
    for index in range(0, len(fields), 2):
        try:
            values[fields[index]] = float(fields[index + 1])
        except ValueError:
            raise MeasureError(f"{path}: '{fields[index + 1]}' is not a number")
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise MeasureError(f"{path} gives no {name}")
    return values


def read_columns(path, count, least_rows=1):
    """The value columns of an ngspice wrdata file, whose columns come in pairs of
    scale and value, as a list of arrays, with the scale first."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(value) for value in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line")
    if len(rows) < least_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, expected at least {least_rows}")
    if any(len(row) != 2 * count for row in rows):
        raise MeasureError(f"{path}: expected {2 * count} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(count)]


def slope(x, y):
    """Central difference dy/dx from a three-point sweep."""
    if len(x) != 3 or len(y) != 3:
        raise MeasureError("a DC step needs exactly three points")
    if x[2] == x[0]:
        raise MeasureError("the DC step did not move its source")
    return float((y[2] - y[0]) / (x[2] - x[0]))


def capacitance(admittance, frequency):
    """Capacitance of an admittance's imaginary part."""
    if frequency <= 0:
        raise MeasureError("frequency must be positive")
    return float(admittance.imag / (2 * math.pi * frequency))


def series_rc(admittance, frequency):
    """Resistance and capacitance of a series RC branch from its admittance."""
    if admittance == 0:
        raise MeasureError("no current through the branch")
    impedance = 1 / admittance
    if impedance.imag >= 0:
        raise MeasureError("branch is not capacitive")
    return float(impedance.real), float(-1 / (2 * math.pi * frequency * impedance.imag))


def fit_nonlinearity(gate, current, order=5):
    """Fit current = p1 g + p2 g^2 + ... through the origin of the operating point, and
    give the shape coefficients k_n = p_n / p1."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(gate) < order + 2:
        raise MeasureError(f"{len(gate)} points are too few for an order-{order} fit")
    if np.ptp(gate) <= 0:
        raise MeasureError("the gate did not move in the sweep")
    basis = np.column_stack([gate ** n for n in range(1, order + 1)])
    coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
    if coefficients[0] == 0:
        raise MeasureError("the fit has no linear term")
    residual = float(np.sqrt(np.mean((basis @ coefficients - current) ** 2)))
    return float(coefficients[0]), [float(c / coefficients[0]) for c in coefficients[1:]], residual


def open_loop(frequency, out_real, out_imag, vd_real, vd_imag):
    """Gain from stage1's differential input to OUT in dB and degrees."""
    vd = np.asarray(vd_real) + 1j * np.asarray(vd_imag)
    if np.any(vd == 0):
        raise MeasureError("differential input is zero at some frequency")
    gain = (np.asarray(out_real) + 1j * np.asarray(out_imag)) / vd
    return np.asarray(frequency, dtype=float), 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain))


def amplifier_crossover(frequency, magnitude_db, phase_deg):
    """Unity-gain frequency and phase margin of the open-loop gain. OUT must follow the
    differential input in phase at the lowest frequency, within the lag of one pole."""
    phase = float(phase_deg[0])
    if not -135.0 <= phase <= 10.0:
        raise MeasureError(f"open-loop phase is {phase:.0f} deg at the lowest frequency, so OUT does not "
                           "follow the differential input")
    return crossover(frequency, magnitude_db, phase_deg)


def read_model_run(path):
    """Phasors of the model's open-loop run, one line a frequency."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    rows = []
    for number, line in enumerate(open(path), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 5:
            raise MeasureError(f"{path}:{number}: expected 5 fields")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line")
    if len(rows) < 4:
        raise MeasureError(f"{path}: only {len(rows)} frequencies")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: frequencies are not increasing")
    return data


def error_pct(model, transistor):
    """Absolute difference of the model's figure from the transistors', in %."""
    if not transistor > 0:
        raise MeasureError("the transistors' figure is not positive")
    return abs(model - transistor) / transistor * 100.0


def extract(folder):
    """Model parameters from the held deck and the closed deck's operating point."""
    op = read_pairs(os.path.join(folder, "closed_op.txt"), OP_NODES + ["idd", "imn"])
    columns = ["time"] + CURRENTS + VOLTAGES
    steps = {}
    for name in SWEPT:
        data = read_columns(os.path.join(folder, f"dc_{name}.txt"), len(CURRENTS) + len(VOLTAGES), 3)
        steps[name] = dict(zip(columns, data))
    admittances = {}
    for name in DRIVEN:
        data = read_columns(os.path.join(folder, f"ac_{name}.txt"), 2 * len(CURRENTS) + 2, 1)
        values = {}
        for index, current in enumerate(CURRENTS):
            values[current] = complex(data[1 + 2 * index][0], data[2 + 2 * index][0])
        values["s1_inn"] = complex(data[-2][0], data[-1][0])
        admittances[name] = values
    feedback = read_pairs(os.path.join(folder, "closed_op.txt"), ["r_in1", "r_in2", "r_f"])
    scale, *columns = read_columns(os.path.join(folder, "closed_ac.txt"), 6, 40)
    nearest = int(np.argmin(np.abs(np.log(scale / ADMITTANCE_HZ))))
    feedback["c_f"] = capacitance(complex(columns[4][nearest], columns[5][nearest]), scale[nearest])

    def d(swept, current, node):
        return slope(steps[swept][node], steps[swept][current])

    p = {}
    # stage1: current out of its x1 pin against its inn pin and its own x1 pin
    p["GM1"] = d("vs1i", "vh_s1", "s1_inn")
    g1_stage = -d("vh_s1", "vh_s1", "s1_x1")
    # the rest of x1: clamp and stage2's gate, the compensation carrying no DC
    g1_rest = -(d("vx1", "vx1", "x1") + d("vx1", "vc_x1", "x1"))
    p["G1"] = g1_stage + g1_rest
    # stage2 legs
    gm2p = d("vx1", "vh_gp", "x1")
    gm2n = d("vx1", "vh_gn", "x1")
    g2p = -d("vh_gp", "vh_gp", "s2_gp")
    g2n = -d("vh_gn", "vh_gn", "s2_gn")
    p["GM2"] = gm2p + gm2n
    p["G2"] = g2p + g2n
    # output stage, current out of OUT
    gmp = -d("vgp", "vh_out", "gp")
    gmn = -d("vgn", "vh_out", "gn")
    p["GM3"] = gmp + gmn
    p["G3"] = -d("vh_out", "vh_out", "o_out")

    y = admittances
    p["CIN"] = capacitance(-y["vs1i"]["vs1i"] / y["vs1i"]["s1_inn"], ADMITTANCE_HZ)
    c1_stage = capacitance(-y["vh_s1"]["vh_s1"], ADMITTANCE_HZ)
    c1_rest = capacitance(-y["vx1"]["vx1"] - y["vx1"]["vc_x1"], ADMITTANCE_HZ)
    p["C1"] = c1_stage + c1_rest
    p["R1"], p["CM1"] = series_rc(y["vx1"]["vc_x1"], ADMITTANCE_HZ)
    r2p, cm2p = series_rc(y["vgp"]["vc_gp"], ADMITTANCE_HZ)
    r2n, cm2n = series_rc(y["vgn"]["vc_gn"], ADMITTANCE_HZ)
    cgd_p = capacitance(y["vgp"]["vh_out"], ADMITTANCE_HZ)
    cgd_n = capacitance(y["vgn"]["vh_out"], ADMITTANCE_HZ)
    c2_stage = capacitance(-y["vh_gp"]["vh_gp"], ADMITTANCE_HZ) + capacitance(-y["vh_gn"]["vh_gn"], ADMITTANCE_HZ)
    # The floor amplifiers' loops are left out of the model, so only the output stage's
    # gates join stage2's outputs on the gate node.
    c2_gates = capacitance(y["vgp"]["vo_gp"], ADMITTANCE_HZ) + capacitance(y["vgn"]["vo_gn"], ADMITTANCE_HZ)
    p["C2"] = c2_stage + c2_gates - cgd_p - cgd_n
    floor_p = -y["vgp"]["vgp"] - y["vgp"]["vc_gp"] - y["vgp"]["vo_gp"]
    floor_n = -y["vgn"]["vgn"] - y["vgn"]["vc_gn"] - y["vgn"]["vo_gn"]
    p["CM2"] = cm2p + cm2n + cgd_p + cgd_n
    p["C3"] = capacitance(-y["vh_out"]["vh_out"], ADMITTANCE_HZ) - cgd_p - cgd_n
    p["RIN1"] = feedback["r_in1"]
    p["RIN2"] = feedback["r_in2"]
    p["RF"] = feedback["r_f"]
    p["CF"] = feedback["c_f"]
    offset = op["out"] - op["hpcs"]
    p["VOS"] = offset / (1 + p["RF"] / (p["RIN1"] + p["RIN2"]))
    p["IQ"] = op["imn"]
    p["IDD_BIAS"] = op["idd"] - op["imn"]

    for name in ("GM1", "GM2", "GM3", "G1", "G2", "G3", "C1", "C2", "C3", "CM1", "CM2", "R1",
                 "RIN1", "RIN2", "RF", "CF", "CIN", "IQ", "IDD_BIAS"):
        if not math.isfinite(p[name]) or p[name] <= 0:
            raise MeasureError(f"{name} came out as {p[name]:.4g}, which no working stage gives")
    details = {"gm2p": gm2p, "gm2n": gm2n, "gmp": gmp, "gmn": gmn, "g1_stage": g1_stage, "g1_rest": g1_rest,
               "cgd_p": cgd_p, "cgd_n": cgd_n, "r2p": r2p, "r2n": r2n, "offset": offset,
               "floor_p_conductance": floor_p.real, "floor_p_susceptance": floor_p.imag,
               "floor_n_conductance": floor_n.real, "floor_n_susceptance": floor_n.imag}
    return p, details, op


def nonlinearity(folder, op):
    """Output stage current against the gates' common move, over the points where
    OUT stays within NL_REACH_V of its operating point."""
    up = read_columns(os.path.join(folder, "stage3_up.txt"), 4, 5)
    down = read_columns(os.path.join(folder, "stage3_down.txt"), 4, 5)
    _, gate, out, hpcs, iout = [np.concatenate((d[::-1], u[1:])) for d, u in zip(down, up)]
    centre = int(np.argmin(np.abs(gate)))
    current = iout - iout[centre]
    gate = gate - gate[centre]
    inside = np.abs(out - out[centre]) <= NL_REACH_V
    if np.sum(inside) < 10:
        raise MeasureError("fewer than 10 points of the output stage sweep lie inside its reach")
    linear, shape, residual = fit_nonlinearity(gate[inside], current[inside], NL_ORDER)
    return linear, shape, residual, float(np.min(gate[inside])), float(np.max(gate[inside])), \
        float(np.max(np.abs(out[inside] - out[centre])))


PARAMETER_ORDER = ["GM1", "G1", "C1", "GM2", "G2", "C2", "GM3", "G3", "C3", "CM1", "R1", "CM2",
                   "CIN", "CF", "RIN1", "RIN2", "RF", "VOS", "IQ", "IDD_BIAS",
                   "NL_K2", "NL_K3", "NL_K4", "NL_K5", "NL_K6", "NL_K7", "NL_GATE_MIN", "NL_GATE_MAX"]

# Wake timing and the clamp, hold and shunt of the analog core's design; the bench does not measure them.
DESIGN = [("RLOAD", 16.0), ("CLOAD", 100e-12), ("G_CLAMP", 1 / 90e3), ("G_CLAMP_HOLD", 1 / 6e3),
          ("G_HOLD", 1e-4), ("G_MUTE_ON", 0.05), ("MUTE_DECADES", 8.0),
          ("T_BIAS_US", 10.0), ("T_FLOOR_US", 150.0), ("T_HOLD_US", 130.0), ("T_CLAMP_US", 50.0),
          ("T_MUTE_US", 250.0), ("T_SLEEP_FADE_US", 2000.0), ("T_SLEEP_US", 3000.0), ("READY_LEVEL", 0.8),
          ("RELEASE_LEVEL", 0.05),
          ("REBUILD_NS", 100.0)]


def write_params(path, parameters, corner, command):
    lines = [f"// Generated by the model bench at {corner} ({command}); do not edit",
             f"parameter real STEP_NS = {MODEL_STEP_NS:g};"]
    lines.append("")
    lines.append("// from the blocks at this corner")
    for name in PARAMETER_ORDER:
        lines.append(f"localparam real {name} = {parameters[name]:.9g};")
    lines.append("")
    lines.append("// from the design")
    for name, value in DESIGN:
        lines.append(f"localparam real {name} = {value:.9g};")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_model(folder, root):
    """Compile the model with its open-loop testbench and run it in Icarus."""
    image = os.path.join(folder, "model_open_loop.vvp")
    frequencies = " ".join(f"{f:g}" for f in MODEL_FREQUENCIES)
    with open(os.path.join(folder, "model_frequencies.txt"), "w") as handle:
        handle.write(frequencies + "\n")
    progress("iverilog model and open-loop testbench")
    compile_status = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", folder, "-s", "model_open_loop_tb", "-o", image,
         os.path.join(root, "model", "pocalm_model.sv"), os.path.join(root, "benches", "model_open_loop_tb.sv")],
        cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "iverilog.log"), "w") as handle:
        handle.write(compile_status.stdout + compile_status.stderr)
    if compile_status.returncode != 0:
        raise MeasureError("iverilog failed; see iverilog.log")
    progress("vvp open-loop run")
    result = subprocess.run(["vvp", "-n", image, f"+frequencies={os.path.join(folder, 'model_frequencies.txt')}",
                             f"+out={os.path.join(folder, 'model_open_loop.txt')}"],
                            cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "vvp.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "model open loop done" not in result.stdout:
        raise MeasureError("the model run did not finish; see vvp.log")
    return read_model_run(os.path.join(folder, "model_open_loop.txt"))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    if not folder or not header or not netlist:
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    root = os.getcwd()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on the path")
    write_spiceinit(folder, pdk_root)

    # cut the core at the stage pins
    ports = subckt_ports(open(netlist).read())
    core = open(os.path.join(root, "spice", "pocalm_analog.spice")).read()
    with open(os.path.join(folder, "pocalm_cut.spice"), "w") as handle:
        handle.write(cut_core(core, ports))

    # closed inverter: operating point, then the sweep and open loop from it
    with open(os.path.join(folder, "closed_op.sp"), "w") as handle:
        handle.write(op_deck(header, netlist, root))
    run_ngspice(folder, "closed_op.sp")
    op = read_pairs(os.path.join(folder, "closed_op.txt"), OP_NODES + ["idd", "imn"])
    hints = nodesets(os.path.join(folder, "closed_nodes.txt"))

    # output stage alone into 16 ohm
    with open(os.path.join(folder, "stage3.sp"), "w") as handle:
        handle.write(stage3_deck(header, netlist, root, op, hints, SWEEP_V, SWEEP_STEP_V))
    run_ngspice(folder, "stage3.sp")

    # held nodes: steps and admittances
    with open(os.path.join(folder, "held.sp"), "w") as handle:
        handle.write(held_deck(header, netlist, root, op, hints))
    run_ngspice(folder, "held.sp")
    parameters, details, op = extract(folder)
    linear, shape, residual, gate_min, gate_max, reach = nonlinearity(folder, op)
    for index, value in enumerate(shape, 2):
        parameters[f"NL_K{index}"] = value
    parameters["NL_GATE_MIN"] = gate_min
    parameters["NL_GATE_MAX"] = gate_max
    for name in PARAMETER_ORDER:
        progress(f"{name} {parameters[name]:.6g}")
    for name, value in details.items():
        progress(f"{name} {value:.6g}")
    progress(f"output stage slope {linear:.6g} A/V, fit residual {residual * 1e6:.3g} uA, "
             f"OUT to {reach:.3g} V")

    # model parameters for this corner, then the model's own open loop
    command = f"signoff sim signoff/pocalm.toml model --corner {corner}"
    write_params(os.path.join(folder, "pocalm_model_params.svh"), parameters, corner, command)
    data = run_model(folder, root)
    frequency, magnitude, phase = open_loop(data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4])
    for f, m, ph in zip(frequency, magnitude, phase):
        progress(f"model {f:10.4g} Hz {m:8.3f} dB {ph:8.2f} deg")
    ugf_model, pm_model = amplifier_crossover(frequency, magnitude, phase)

    # transistors' open loop from the closed deck's AC
    scale, ar, ai, dr, di, _, _ = read_columns(os.path.join(folder, "closed_ac.txt"), 6, 40)
    frequency, magnitude, phase = open_loop(scale, ar, ai, dr, di)
    ugf_transistor, pm_transistor = amplifier_crossover(frequency, magnitude, phase)

    figures = [("ugf_err_pct", error_pct(ugf_model, ugf_transistor)),
               ("ugf_model_mhz", ugf_model * 1e-6), ("ugf_transistor_mhz", ugf_transistor * 1e-6),
               ("pm_model_deg", pm_model), ("pm_transistor_deg", pm_transistor)]
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} could not be computed")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
