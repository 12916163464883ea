import cmath
import math
import os
import re
import subprocess
import sys

import numpy as np

from snapbalun import noise, wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

CENTRE_HZ = 2.44e9
BAND_HZ = (2.400e9, 2.4835e9)
BAND_POINTS = 18
SOURCE_OHM = 50.0


MODEL_PARAMETERS = ("F_PEAK_HZ", "Q_BAND", "A_XF_VV", "AUX_RATIO", "PHI_DEG", "G_LNA_DB",
                    "G_HB_DB", "NF_HB_DB", "NF_LNA_DB", "IIP3_DBM")


class BenchError(RuntimeError):
    pass


def omega(frequency):
    return 2 * math.pi * frequency


# BLOCKS OF THE CORE

class Blocks:
    """Subcircuit names for the aux pair, LNA and bias, and the LNA's gate net inside its block."""

    def __init__(self, aux, lna, bias, lna_gate, text=""):
        self.aux, self.lna, self.bias, self.lna_gate, self.text = aux, lna, bias, lna_gate, text


SCHEMATIC_BLOCKS = Blocks("auxpair", "lna", "bias", "gp")
BLOCK_PORTS = {
    "aux": "tap s1 s2 vaux off vdd gnd",
    "lna": "s1 s2 outp outn srcp srcn vlna vcas vdd gnd",
    "bias": "iref pd vaux vlna vcas off ilo isw vdd gnd",
}
LNA_PINS = ("s1", "s2", "srcp", "srcn", "outp", "outn")


def element_nets(fields):
    if fields[0][0] in "cCrR":
        return fields[1:3]
    nets = [field for field in fields[1:] if "=" not in field]
    return nets[:-1]


def core_blocks(netlist_path):
    """The core's blocks as the netlist holds them.

    A schematic core places auxpair, lna and bias, which the decks use as they are. An
    extracted core is flat, so its elements are split by the blocks that own their inner nets
    (xaux_, xlna_ and xbias_ prefixes). Wiring at rfin goes with the aux pair, whose input
    it feeds, and wiring at s1, s2 and the LNA's other pins goes with the LNA, so that the
    balun's output impedance and the LNA's input impedance hold it once. Coupling between two
    blocks' inner nets can't be placed in either and is counted in dropped_ff.
    """
    with open(netlist_path) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+core\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if match is None:
        raise BenchError(f"{netlist_path}: no core subcircuit")
    body = [line for line in match.group(1).splitlines() if line.strip() and line[0] not in "*+"]
    if any(line.split()[-1] == "auxpair" for line in body):
        return SCHEMATIC_BLOCKS, 0.0

    lines = {"aux": [], "lna": [], "bias": []}
    floating = {}
    dropped = 0.0
    for line in body:
        fields = line.split()
        if fields[0][0] in "cCrR":
            try:
                float(fields[3])
            except (IndexError, ValueError):
                raise BenchError(f"{netlist_path}: unread element line: {line}") from None
        nets = element_nets(fields)
        if fields[0].startswith("Rfloat"):
            floating[nets[0]] = line
            continue
        owners = {block for block in lines for net in nets if net.startswith(f"x{block}_")}
        if not owners:
            if "rfin" in nets:
                owners = {"aux"}
            elif any(net in LNA_PINS for net in nets):
                owners = {"lna"}
            else:
                owners = {"bias"}
        if len(owners) > 1:
            if fields[0][0] not in "cC":
                raise BenchError(f"{netlist_path}: a device joins two blocks: {line}")
            dropped += float(fields[3])
            continue
        (owner,) = owners
        lines[owner].append(line)

    subcircuits = []
    for block, body_lines in lines.items():
        used = {net for line in body_lines for net in element_nets(line.split())}
        body_lines += [floating[net] for net in sorted(used & set(floating))]
        text_block = "\n".join(body_lines)
        if block == "aux":
            text_block = re.sub(r"(?<=\s)rfin(?=\s)", "tap", text_block)
        subcircuits.append(f".subckt core_{block} {BLOCK_PORTS[block]}\n{text_block}\n.ends core_{block}")
    blocks = Blocks("core_aux", "core_lna", "core_bias", "xlna_gp", "\n".join(subcircuits) + "\n")
    return blocks, dropped * 1e15


# DECK TEXT

def includes(title, blocks):
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/spice/snapbalun.spice",
        f".include {ROOT}/tb/mixer_load.spice",
        blocks.text,
    ]


def preamble(title, blocks):
    bias_ports = "vaux vaux" if blocks is SCHEMATIC_BLOCKS else "vaux"
    return "\n".join(includes(title, blocks) + [
        "* SUPPLY AND BIAS",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 50u",
        "Vpd pdrive 0 0",
        "Rpd pdrive pd 100",
        f"Xbias iref pd {bias_ports} vlna vcas off ilo isw vdd 0 {blocks.bias}",
        "",
    ])


def series_impedance(name, first, second, impedance, frequency):
    """A noiseless resistor and one reactive element giving impedance at frequency."""
    lines = [f"R{name} {first} {name}_mid {max(impedance.real, 1e-3):.6g} noisy=0"]
    reactance = impedance.imag
    if reactance > 1e-3:
        lines.append(f"L{name} {name}_mid {second} {reactance / omega(frequency):.6g}")
    elif reactance < -1e-3:
        lines.append(f"C{name} {name}_mid {second} {-1 / (reactance * omega(frequency)):.6g}")
    else:
        lines.append(f"V{name} {name}_mid {second} dc 0")
    return lines


def echo(*names):
    return [f'echo "{name} = $&{name}"' for name in names]


def echo_complex(*names):
    lines = []
    for name in names:
        lines += [f"let {name}_re = real({name})", f"let {name}_im = imag({name})"]
        lines += echo(f"{name}_re", f"{name}_im")
    return lines


def band_sweep():
    return f"ac lin {BAND_POINTS} {BAND_HZ[0]:.6g} {BAND_HZ[1]:.6g}"


def centre_sweep():
    return f"ac lin 1 {CENTRE_HZ:.6g} {CENTRE_HZ:.6g}"


def feed_loads(path):
    """The estimated wire loads that `passives` places on the core's pins, by pin."""
    with open(path) as handle:
        found = re.findall(r"^Xwire_\w+ (\w+) gnd cparasitic c=(\S+)$", handle.read(), re.M)
    if not found:
        raise BenchError(f"{path}: no wire loads in passives")
    return dict(found)


def feeds(pins):
    loads = feed_loads(os.path.join(ROOT, "spice", "snapbalun.spice"))
    missing = [pin for pin in pins if pin not in loads]
    if missing:
        raise BenchError(f"passives places no wire load on {', '.join(missing)}")
    return [f"Xfeed_{pin} {pin} 0 cparasitic c={loads[pin]}" for pin in pins]


def lna_deck(blocks, source_impedance, with_noise):
    lines = [preamble("LNA block from the balun's output impedance into the mixer load", blocks)]
    lines += ["* SOURCE", "* floating EMF, its ends held at +-1/2 of it",
              "Vs sp sn dc 0 ac 1", "Ecm sn 0 sp 0 -1"]
    lines += series_impedance("zsp", "sp", "s1", source_impedance / 2, CENTRE_HZ)
    lines += series_impedance("zsn", "sn", "s2", source_impedance / 2, CENTRE_HZ)
    lines += ["", "* LNA, COILS, LOAD AND FEED WIRE LOADS",
              f"Xlna s1 s2 outp outn srcp srcn vlna vcas vdd 0 {blocks.lna}",
              "Xls_p srcp 0 0 coil l={l_degeneration}",
              "Xls_n srcn 0 0 coil l={l_degeneration}",
              "Xload_p outp vdd 0 coil l={l_load}",
              "Xload_n outn vdd 0 coil l={l_load}",
              "Xmixer outp outn vdd 0 mixer_load"]
    lines += feeds(("s1", "s2", "srcp", "srcn", "outp", "outn"))
    lines += ["", ".control", "op"]
    lines += ["let vlna_v = v(vlna)", "let vcas_v = v(vcas)"] + echo("vlna_v", "vcas_v")
    lines += [band_sweep(),
              "let g_lna = (v(outp) - v(outn)) / (v(s1) - v(s2))",
              "wrdata lna_band.dat g_lna",
              centre_sweep(),
              "let zin = (v(s1) - v(s2)) / (-i(vs))",
              "let g_lna_c = (v(outp) - v(outn)) / (v(s1) - v(s2))",
              f"let vgs_ratio = (v(xlna.{blocks.lna_gate}) - v(srcp)) / (v(s1) - v(s2))"]
    lines += echo_complex("zin", "g_lna_c", "vgs_ratio")
    if with_noise:
        lines += [f"noise v(outp, outn) vs lin 1 {CENTRE_HZ:.6g} {CENTRE_HZ:.6g}",
                  "let inoise_lna = inoise_spectrum"] + echo("inoise_lna")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def balun_deck(blocks, load_impedance):
    lines = [preamble("Balun block from the 50 ohm EMF into the LNA's input impedance", blocks)]
    lines += ["* LNA INPUT STAND-IN", ".subckt standin s1 s2"]
    lines += series_impedance("h1", "s1", "0", load_impedance / 2, CENTRE_HZ)
    lines += series_impedance("h2", "s2", "0", load_impedance / 2, CENTRE_HZ)
    lines += [".ends standin", ""]
    lines += ["* WHOLE BALUN", "Vemf emf 0 dc 0 ac 1", f"Rsource emf rfin {SOURCE_OHM} noisy=0",
              f"Xaux rfin s1 s2 vaux off vdd 0 {blocks.aux}",
              "Xxfmr rfin 0 s1 s2 xfmr",
              "Xload s1 s2 standin",
              "Iinj s2 s1 dc 0 ac 0"]
    lines += feeds(("rfin",))
    lines += ["", "* SPLIT DRIVE THROUGH THE TAP PIN",
              "* run A drives the primary with the aux inputs at AC ground, run B the reverse",
              "Vpri pri 0 dc 0 ac 1", "Vtap tap 0 dc 0 ac 0",
              f"Xaux_s tap s1_s s2_s vaux off vdd 0 {blocks.aux}",
              "Xxfmr_s pri 0 s1_s s2_s xfmr",
              "Xload_s s1_s s2_s standin"]
    lines += ["", ".control", "op",
              band_sweep(), "let g_hb = v(s1) - v(s2)", "wrdata balun_band.dat g_hb",
              centre_sweep(),
              "let vhb = v(s1) - v(s2)", "let vrf = v(rfin)", "let va = v(s1_s) - v(s2_s)",
              "set whole = $curplot",
              "alter vpri acmag = 0", "alter vtap acmag = 1", centre_sweep(),
              "let vb = v(s1_s) - v(s2_s)",
              "let vhb = {$whole}.vhb", "let vrf = {$whole}.vrf",
              "let path_a = {$whole}.va * vrf", "let path_b = vb * vrf"]
    lines += echo_complex("vhb", "path_a", "path_b")
    lines += ["alter vtap acmag = 0", "alter vemf acmag = 0", "alter iinj acmag = 1", centre_sweep(),
              "let zloaded = v(s1) - v(s2)"]
    lines += echo_complex("zloaded")
    lines += ["alter iinj acmag = 0", "alter vemf acmag = 1",
              f"noise v(s1, s2) vemf lin 1 {CENTRE_HZ:.6g} {CENTRE_HZ:.6g}",
              "let inoise_hb = inoise_spectrum"] + echo("inoise_hb")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def whole_deck():
    return "\n".join(includes("Whole front end from the 50 ohm EMF into the mixer load", SCHEMATIC_BLOCKS) + [
        "Vemf emf 0 dc 0 ac 1",
        f"Rsource emf rfin {SOURCE_OHM} noisy=0",
        "Xdut rfin outp outn iref pd ilo isw vdd 0 snapbalun",
        "Xmixer outp outn vdd 0 mixer_load",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 50u",
        "Vpd pdrive 0 0",
        "Rpd pdrive pd 100",
        "",
        ".control",
        centre_sweep(),
        "let gain = v(outp) - v(outn)",
        "let common = (v(xdut.s1) + v(xdut.s2)) / 2",
        "let difference = v(xdut.s1) - v(xdut.s2)",
        "let cm_ratio = common / difference",
        "let hb_whole = difference",
    ] + echo_complex("gain", "cm_ratio", "hb_whole") + [
        f"noise v(outp, outn) vemf lin 1 {CENTRE_HZ:.6g} {CENTRE_HZ:.6g}",
        "let inoise_whole = inoise_spectrum",
    ] + echo("inoise_whole") + [".endc", ".end", ""])


def transfer_deck(blocks, vlna, vcas, span=0.12, step=1e-3):
    return "\n".join(includes("LNA input device transfer at its operating point", blocks) + [
        "* the gates take vg through the bias resistors, the sources and drains sit at their DC levels",
        "Vdd vdd 0 {vdd}",
        f"Vg vg 0 {vlna:.6g}",
        f"Vcas vcas 0 {vcas:.6g}",
        f"Xlna 0 0 vdd vdd 0 0 vg vcas vdd 0 {blocks.lna}",
        "",
        ".control",
        f"dc vg {vlna - span:.6g} {vlna + span:.6g} {step:.6g}",
        "let id_side = -i(vdd) / 2",
        "wrdata transfer.dat id_side",
        ".endc", ".end", ""])


# RUNS

def run_deck(name, text):
    deck = f"{name}.sp"
    with open(deck, "w") as handle:
        handle.write(text)
    with open(f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], stdout=log, stderr=subprocess.STDOUT)
    with open(f"{name}.log") as log:
        output = log.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {name}.log")
    for line in output.splitlines():
        if re.match(r"\s*(error|Error)\b", line) or "doAnalyses" in line or "simulation(s) aborted" in line:
            raise BenchError(f"{deck}: {line.strip()}")
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", output, re.M):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"{deck}: unread value {match.group(0)!r}") from error
    return values


def need(values, deck, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    result = [values[name] for name in names]
    if not all(math.isfinite(value) for value in result):
        raise BenchError(f"{deck}: a value of {', '.join(names)} is not finite")
    return result


def complex_value(values, deck, name):
    real, imag = need(values, deck, f"{name}_re", f"{name}_im")
    return complex(real, imag)


def read_band(path, name):
    frequency, columns = wrdata.read(path, [name], complex_values=True)
    if len(frequency) != BAND_POINTS:
        raise BenchError(f"{path}: expected {BAND_POINTS} points, found {len(frequency)}")
    return frequency, columns[name]


# REDUCTIONS

def third_order_amplitude(path, operating_point):
    """Gate-source amplitude at the input device's intercept, sqrt(4/3 |gm1/gm3|), from Id(Vgs)."""
    gate, columns = wrdata.read(path, ["id_side"], complex_values=False)
    if len(gate) < 50:
        raise BenchError(f"{path}: {len(gate)} points in the transfer sweep")
    voltage = gate - operating_point
    window = np.abs(voltage) <= 0.06
    coefficients = np.polynomial.polynomial.polyfit(voltage[window], columns["id_side"][window], 7)
    gm1, gm3 = coefficients[1], coefficients[3]
    if gm1 <= 0 or gm3 == 0:
        raise BenchError(f"{path}: gm1 {gm1:.4g}, gm3 {gm3:.4g}")
    return math.sqrt(4 / 3 * abs(gm1 / gm3)), gm1, gm3


def band_shape(frequency, gain):
    """Least-squares F_PEAK and Q of 1/|G|^2 = (1 + Q^2 (f/fp - fp/f)^2) / G0^2 over the band."""
    inverse = 1 / np.abs(gain) ** 2
    best = None
    for peak in np.arange(1.8e9, 3.2e9, 0.5e6):
        detune = (frequency / peak - peak / frequency) ** 2
        matrix = np.column_stack([np.ones_like(detune), detune])
        solution, *_ = np.linalg.lstsq(matrix, inverse, rcond=None)
        if solution[0] <= 0 or solution[1] < 0:
            continue
        residual = float(np.sum((matrix @ solution - inverse) ** 2))
        if best is None or residual < best[0]:
            best = (residual, peak, math.sqrt(solution[1] / solution[0]))
    if best is None:
        raise BenchError("no band shape fits the blocks' gain")
    return best[1], best[2]


def db20(value):
    return 20 * math.log10(abs(value))


def db10(value):
    return 10 * math.log10(value)


# MODEL

def run_model(parameters):
    overrides = []
    for name in MODEL_PARAMETERS:
        overrides += ["-P", f"model_sweep.{name}={parameters[name]:.9g}"]
    compile_command = ["iverilog", "-g2012", "-I", f"{ROOT}/model", "-s", "model_sweep", *overrides, "-o", "model.vvp",
                       f"{ROOT}/model/snapbalun.sv", f"{ROOT}/model/sweep.sv"]
    with open("model.log", "w") as log:
        for command in (compile_command, ["vvp", "-n", "model.vvp"]):
            log.write(" ".join(command) + "\n")
            log.flush()
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise BenchError(f"{command[0]} failed (exit {result.returncode}), see model.log")
    with open("model.log") as log:
        output = log.read()
    figures, band, twotone = {}, [], []
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            figures[fields[0]] = float(fields[2])
        elif fields and fields[0] == "band" and len(fields) == 3:
            band.append([float(field) for field in fields[1:]])
        elif fields and fields[0] == "twotone" and len(fields) == 4:
            twotone.append([float(field) for field in fields[1:]])
    need(figures, "the model", "gain_db", "balun_db", "nf_db")
    if len(band) != BAND_POINTS or len(twotone) < 10:
        raise BenchError("the model printed a short band or two-tone sweep, see model.log")
    for rows in (band, twotone):
        if not np.all(np.isfinite(rows)):
            raise BenchError("the model printed a value that is not finite, see model.log")
    return figures, np.array(band), np.array(twotone)


def main():
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    blocks, dropped_ff = core_blocks(os.environ["SIGNOFF_NETLIST"])
    os.chdir(os.environ["SIGNOFF_DIR"])

    # LNA INPUT IMPEDANCE
    values = run_deck("lna_zin", lna_deck(blocks, complex(SOURCE_OHM, 0), with_noise=False))
    zin = complex_value(values, "lna_zin", "zin")
    vlna, vcas = need(values, "lna_zin", "vlna_v", "vcas_v")

    # BALUN INTO THE LNA STAND-IN
    values = run_deck("balun", balun_deck(blocks, zin))
    vhb = complex_value(values, "balun", "vhb")
    path_a = complex_value(values, "balun", "path_a")
    path_b = complex_value(values, "balun", "path_b")
    zloaded = complex_value(values, "balun", "zloaded")
    (inoise_hb,) = need(values, "balun", "inoise_hb")
    zout = 1 / (1 / zloaded - 1 / zin)
    if zout.real <= 0:
        raise BenchError(f"the balun's output resistance is not positive ({zout:.4g} ohm)")
    open_circuit = vhb * (zin + zout) / zin
    g_hb_available = abs(open_circuit) ** 2 * SOURCE_OHM / zout.real
    f_hb = float(noise.noise_factor(inoise_hb, SOURCE_OHM))

    # LNA FROM THE BALUN'S OUTPUT IMPEDANCE
    values = run_deck("lna", lna_deck(blocks, zout, with_noise=True))
    g_lna = complex_value(values, "lna", "g_lna_c")
    vgs_ratio = complex_value(values, "lna", "vgs_ratio")
    (inoise_lna,) = need(values, "lna", "inoise_lna")
    f_lna = float(noise.noise_factor(inoise_lna, zout.real))

    # INPUT DEVICE THIRD ORDER
    run_deck("transfer", transfer_deck(blocks, vlna, vcas))
    vgs_intercept, gm1, gm3 = third_order_amplitude("transfer.dat", vlna)
    emf_intercept = vgs_intercept / abs(vhb * vgs_ratio)
    iip3_dbm = db10(emf_intercept ** 2 / (8 * SOURCE_OHM) * 1e3)

    # BAND SHAPE OF THE BLOCKS' PRODUCT
    frequency, g_hb_band = read_band("balun_band.dat", "g_hb")
    frequency_lna, g_lna_band = read_band("lna_band.dat", "g_lna")
    if not np.allclose(frequency, frequency_lna):
        raise BenchError("the balun and LNA runs have other frequency points")
    peak_hz, q_band = band_shape(frequency, g_hb_band * g_lna_band)

    # WHOLE CIRCUIT
    values = run_deck("whole", whole_deck())
    gain_whole = complex_value(values, "whole", "gain")
    cm_ratio = complex_value(values, "whole", "cm_ratio")
    hb_whole = complex_value(values, "whole", "hb_whole")
    (inoise_whole,) = need(values, "whole", "inoise_whole")

    # MODEL
    ratio = path_b / path_a
    parameters = {
        "F_PEAK_HZ": peak_hz, "Q_BAND": q_band,
        "A_XF_VV": abs(path_a), "AUX_RATIO": abs(ratio), "PHI_DEG": math.degrees(cmath.phase(ratio)),
        "G_LNA_DB": db20(g_lna), "G_HB_DB": db10(g_hb_available),
        "NF_HB_DB": db10(f_hb), "NF_LNA_DB": db10(f_lna), "IIP3_DBM": iip3_dbm,
    }
    figures, band, twotone = run_model(parameters)
    np.savetxt("model_band.dat", band, fmt="%.6g", header="freq_hz gain_db")
    np.savetxt("twotone.dat", twotone, fmt="%.6g", header="pin_dbm fund_dbm im3_dbm")

    whole_db = db20(gain_whole)
    report = {
        "a_xf": parameters["A_XF_VV"], "a": parameters["AUX_RATIO"], "phi_deg": parameters["PHI_DEG"],
        "g_hb_available_db": parameters["G_HB_DB"], "g_lna_db": parameters["G_LNA_DB"],
        "nf_hb_db": parameters["NF_HB_DB"], "nf_lna_db": parameters["NF_LNA_DB"],
        "iip3_dbm": iip3_dbm, "gm1_ms": gm1 * 1e3, "gm3_ms_per_v2": gm3 * 1e3,
        "band_peak_ghz": peak_hz / 1e9, "band_q": q_band,
        "zin_re_ohm": zin.real, "zin_im_ohm": zin.imag,
        "zout_re_ohm": zout.real, "zout_im_ohm": zout.imag,
        "split_error_db": abs(db20((path_a + path_b) / vhb)),
        "balun_error_db": db20(vhb) - db20(hb_whole),
        "cm_ratio_db": db20(cm_ratio),
        "dropped_ff": dropped_ff,
        "model_gain_db": figures["gain_db"], "whole_gain_db": whole_db,
        "gain_error_db": abs(figures["gain_db"] - whole_db),
        "model_nf_db": figures["nf_db"],
        "whole_nf_db": db10(float(noise.noise_factor(inoise_whole, SOURCE_OHM))),
    }
    for name, value in report.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
