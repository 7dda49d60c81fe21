# ---------------------------------------------------------------------------
# blocks.py    block runs and model conversions of the sensor
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wetherm import spice  # noqa: E402
from wetherm.spice import kit_cells, subcircuits  # noqa: E402

DECKS = ROOT / "model" / "decks"
MODULATOR = ROOT / "circuits" / "wetherm_modulator.sp"
SOURCES = [ROOT / "model" / "wetherm_model_tb.sv", ROOT / "model" / "wetherm_model.sv",
           ROOT / "rtl" / "wetherm_ctrl.sv"]

TEMPERATURES = np.arange(-40, 126, 5)
PATTERNS = 16
BOLTZMANN = 1.380649e-23
NOISE_TEMPERATURE_C = 25.0

# Capacitor paths of the modulator, each seen from its right-plate or
# summing net: (name, that net, net of the same sign, net of the other
# sign). The two input or output nets of a pair move in opposite
# directions, so a capacitor wired to the other one counts negative.
COUPLINGS = [
    ("alpha_p", "tp", "lap", "lan"), ("unit_p", "tp", "lrp", "lrn"), ("ci1_p", "s1n", "x1p", "x1n"),
    ("alpha_n", "tn", "lan", "lap"), ("unit_n", "tn", "lrn", "lrp"), ("ci1_n", "s1p", "x1n", "x1p"),
    ("cs2_p", "usp", "lsp", "lsn"), ("ci2_p", "s2n", "x2p", "x2n"), ("cff_p", "s2n", "x1n", "x1p"),
    ("cs2_n", "usn", "lsn", "lsp"), ("ci2_n", "s2p", "x2n", "x2p"), ("cff_n", "s2p", "x1p", "x1n"),
]


class ModelError(RuntimeError):
    pass


@dataclass
class Setting:
    folder: Path
    header: str
    netlist: str
    vdd: float
    corner: str
    seed: str
    fit_margin: float = 0.0


def setting(folder=None):
    """Run folder, header, netlist and supply from signoff's environment.

    SIGNOFF_FIT_MARGIN (from --at fit_margin=C) widens the front-end sweep
    by C on either side of the grid for the decoder fit.
    """
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ModelError(f"{name} is not set")
    margin = os.environ.get("SIGNOFF_FIT_MARGIN", "")
    try:
        fit_margin = float(margin) if margin else 0.0
    except ValueError:
        raise ModelError(f"SIGNOFF_FIT_MARGIN = {margin!r} is not a number") from None
    if fit_margin < 0:
        raise ModelError(f"SIGNOFF_FIT_MARGIN = {margin} is negative")
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ".").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return Setting(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", ""),
                   os.environ.get("SIGNOFF_SEED", ""), fit_margin)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def build(run, name, values, blocks=()):
    """Fill a deck template of model/decks and write it to the run folder."""
    text = (DECKS / f"{name}.sp").read_text()
    netlist = Path(run.netlist).read_text()
    sources = [(ROOT / "circuits" / f"wetherm_{block}.sp").read_text() for block in blocks]
    sources.append("sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_1")
    present = set(subcircuits(netlist))
    try:
        cells = kit_cells(sources, present)
    except spice.SpiceError as error:
        raise ModelError(str(error)) from error
    # A bench that lists a block as a cell gets it from the netlist; the
    # phase generator is included from its schematic when it is not there.
    extra = [f".include {ROOT / 'circuits' / f'wetherm_{block}.sp'}" for block in blocks
             if f"wetherm_{block}" not in present]
    fill = {"@HEADER@": run.header, "@NETLIST@": run.netlist, "@CELLS@": "\n".join([cells] + extra),
            "@VDD@": f"{run.vdd:g}", **values}
    for key, value in fill.items():
        text = text.replace(key, str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise ModelError(f"deck {name} keeps placeholders {sorted(set(left))}")
    path = run.folder / f"{name}.sp"
    path.write_text(text)
    return path


def simulate(run, path, compatible=True):
    """Run ngspice on a deck in the run folder and return its output.

    compatible=False runs it without the start-up file's HSPICE mode.
    """
    start_up = None if compatible else spice.plain_start_up(run.folder)
    try:
        return spice.simulate(path, start_up=start_up)
    except spice.SpiceError as error:
        raise ModelError(str(error)) from error


def echoed(text, pattern, count):
    """Numbers of one echoed line, which must appear exactly once."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ModelError(f"expected one line matching {pattern!r}, found {len(found)}")
    values = found[0] if isinstance(found[0], tuple) else (found[0],)
    if len(values) != count:
        raise ModelError(f"line {pattern!r} holds {len(values)} numbers, expected {count}")
    numbers = np.array([float(value) for value in values])
    if not np.all(np.isfinite(numbers)):
        raise ModelError(f"line {pattern!r} holds a value that is not a number")
    return numbers


NUMBER = r"(\S+)"


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

def frontend(run, temperatures):
    """VBE_L and VBE_R of each DEM pattern at each temperature, settled.

    Pattern k < 8 has line k high (source k feeds Q_L), pattern 8 + k line
    k low (source k feeds Q_R, the other seven Q_L).
    """
    temperatures = np.atleast_1d(np.asarray(temperatures, dtype=float))
    if np.any(temperatures != np.round(temperatures)) or np.any(np.diff(temperatures) <= 0):
        raise ModelError("the front-end sweep takes rising temperatures in whole degrees")
    for pattern in range(PATTERNS):
        (run.folder / f"frontend_{pattern}").unlink(missing_ok=True)
    steps = np.diff(temperatures)
    step = steps.min() if len(steps) else 1.0
    path = build(run, "frontend", {"@TSTART@": f"{temperatures[-1]:g}", "@TSTOP@": f"{temperatures[0]:g}",
                                   "@TSTEP@": f"{-step:g}", "@TLEAD@": f"{temperatures[-1] + step:g}",
                                   "@TGATE@": f"{temperatures[-1] + step / 2:g}",
                                   "@PBIAS@": "v(pbias)[0]" if len(temperatures) > 1 else "v(pbias)"},
                 ["bias", "frontend"])
    simulate(run, path, compatible=False)
    vbe_l = np.zeros((len(temperatures), PATTERNS))
    vbe_r = np.zeros((len(temperatures), PATTERNS))
    for pattern in range(PATTERNS):
        data = run.folder / f"frontend_{pattern}"
        if not data.is_file():
            raise ModelError(f"front-end run wrote no data for DEM pattern {pattern}")
        table = np.atleast_2d(np.loadtxt(data, skiprows=1))
        rows = [np.flatnonzero(np.isclose(table[:, 0], temperature)) for temperature in temperatures]
        if any(len(row) != 1 for row in rows):
            raise ModelError(f"front-end run for DEM pattern {pattern} lacks a temperature of the grid")
        rows = [row[0] for row in rows]
        vbe_l[:, pattern] = table[rows, 1]
        vbe_r[:, pattern] = table[rows, 2]

    # a dead bias core leaves both emitters near zero and dVBE small
    high, low = emitters(vbe_l, vbe_r)
    delta = high - low
    if np.any(high < 0.3) or np.any(high > 1.0) or np.any(delta < 0.02) or np.any(delta > 0.1):
        raise ModelError(f"front end out of range: VBE at 7 I_B {high.min():.3f} to {high.max():.3f} V, "
                         f"dVBE {delta.min() * 1e3:.1f} to {delta.max() * 1e3:.1f} mV")
    return temperatures, vbe_l, vbe_r


def emitters(vbe_l, vbe_r):
    """Emitters at 7 I_B and at I_B in each pattern, Q_R and Q_L exchanged
    in the one-cold patterns; the last axis runs over the patterns."""
    vbe_l, vbe_r = np.asarray(vbe_l), np.asarray(vbe_r)
    high = np.concatenate([vbe_r[..., :8], vbe_l[..., 8:]], axis=-1)
    low = np.concatenate([vbe_l[..., :8], vbe_r[..., 8:]], axis=-1)
    return high, low


def mean_emitters(values, swap=True):
    """DEM-averaged emitters at 7 I_B and at I_B from a parameter set.

    With the swap on, both swap states count equally, as over a conversion.
    """
    patterns = PATTERNS if swap else 8
    vbe_l = np.array([values[f"vbe_l_{pattern}"] for pattern in range(PATTERNS)])
    vbe_r = np.array([values[f"vbe_r_{pattern}"] for pattern in range(PATTERNS)])
    high, low = emitters(vbe_l, vbe_r)
    return float(high[:patterns].mean()), float(low[:patterns].mean())


def modulator_capacitors(text):
    """MIM instances of the modulator: (name, net, net, parameters)."""
    found = re.findall(r"^(X\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+([^$\n]*)", text, re.M | re.I)
    if not found:
        raise ModelError("no cap_mim_m3_1 instance found in the modulator")
    return [(name, first, second, parameters.strip()) for name, first, second, parameters in found]


def capacitors(run):
    """Capacitor ratios from the modulator's MIM instances, on their own nets."""
    instances = modulator_capacitors(MODULATOR.read_text())
    ground = {"vss", "0"}

    def net(name):
        return "0" if name.lower() in ground else name.lower()

    # A net that no capacitor reaches still gets its source and reads zero.
    wanted = {name for coupling in COUPLINGS for name in coupling[1:]}
    nets = sorted(({net(name) for instance in instances for name in instance[1:3]} | wanted) - {"0"})

    lines = [f"{name} {net(first)} {net(second)} sky130_fd_pr__cap_mim_m3_1 {parameters}"
             for name, first, second, parameters in instances]
    sources = [f"V_{name} {name} 0 dc 0 ac 0" for name in nets]
    runs = []
    for driven in sorted({coupling[1] for coupling in COUPLINGS}):
        runs += [f"alter v_{driven} acmag = 1", "ac lin 1 1meg 1meg"]
        for label, source, same, other in COUPLINGS:
            if source == driven:
                runs.append(f"let c_{label} = imag(i(v_{same}) - i(v_{other}))/(2*pi*1e6)")
                runs.append(f'echo "coupling {label} $&c_{label}"')
        runs += [f"alter v_{driven} acmag = 0", "destroy all"]
    path = build(run, "capacitors", {"@CAPACITORS@": "\n".join(lines), "@SOURCES@": "\n".join(sources),
                                     "@RUNS@": "\n".join(runs)})
    text = simulate(run, path)
    value = {coupling[0]: echoed(text, rf"^coupling {coupling[0]} {NUMBER}$", 1)[0] for coupling in COUPLINGS}
    divisors = ("unit_p", "unit_n", "ci1_p", "ci1_n", "ci2_p", "ci2_n")
    if min(value[name] for name in divisors) < 1e-15:
        raise ModelError(f"a unit or integrating capacitor of the modulator reads below 1 fF: {value}")

    ratio_a = (value["alpha_p"] / value["ci1_p"] + value["alpha_n"] / value["ci1_n"])
    ratio_u = (value["unit_p"] / value["ci1_p"] + value["unit_n"] / value["ci1_n"])
    return {
        "alpha": float(ratio_a / ratio_u),
        "cu_ci1": float(ratio_u / 2),
        "b": float((value["cs2_p"] / value["ci2_p"] + value["cs2_n"] / value["ci2_n"]) / 2),
        "k": float((value["cff_p"] / value["ci2_p"] + value["cff_n"] / value["ci2_n"]) / 2),
        "unit_f": float((value["unit_p"] + value["unit_n"]) / 2),
    }


def otas(run):
    """DC gain (V/V) and input offset (V) of OTA1 and OTA2."""
    path = build(run, "ota", {"@TMAX@": "10n"}, ["bias", "ota", "phases"])
    text = simulate(run, path)
    found = {}
    for index in (1, 2):
        offset, gain = echoed(text, rf"^ota{index} offset {NUMBER} gain {NUMBER}$", 2)
        if gain < 10 or abs(offset) > 0.05:
            raise ModelError(f"OTA{index} reads gain {gain:.4g} and offset {offset * 1e3:.3g} mV")
        found[f"gain{index}"] = gain
        found[f"vos{index}"] = offset
    return found


def comparator(run):
    """Comparator offset (V) as a source in series with inp."""
    path = build(run, "comparator", {}, ["comparator"])
    text = simulate(run, path)
    return echoed(text, rf"^comparator offset {NUMBER}$", 1)[0]


def noise(run, ratios, mu, alpha):
    """Input-referred noise per clock (V rms) estimated from .noise at 25 C.

    ngspice's devices are silent in transient, so the sampled noise is an
    estimate: the front end's emitter noise with the sampling load, OTA1's
    noise in its integrating phase, and kT/C of the right plates, each
    taken as white from one clock to the next.
    """
    text = simulate(run, build(run, "noise_frontend", {}, ["bias", "frontend"]))
    delta = echoed(text, rf"^noise dvbe {NUMBER}$", 1)[0]
    right = echoed(text, rf"^noise vbe_r {NUMBER}$", 1)[0]
    poly = echoed(text, rf"^noise poly {NUMBER}$", 1)[0]
    expected = np.sqrt(BOLTZMANN * (NOISE_TEMPERATURE_C + 273.15) / 1e-12)
    if not 0.8 < poly / expected < 1.2:
        raise ModelError(f"res_high_po with 1 pF gives {poly * 1e6:.1f} uV rms against kT/C {expected * 1e6:.1f} uV")

    text = simulate(run, build(run, "noise_ota", {}, ["bias", "ota"]))
    x1 = echoed(text, rf"^noise x1 {NUMBER}$", 1)[0]

    # charge in volts at the input plates, x1 = 2 Cu/C_i1 times it
    c1 = (alpha + 1) * ratios["cu_ci1"]
    ota = x1 * c1 / (1 + c1) / (2 * ratios["cu_ci1"])
    emitters = (1 - mu) * alpha ** 2 * delta ** 2 / 2 + mu * right ** 2 / 2
    plates = BOLTZMANN * (NOISE_TEMPERATURE_C + 273.15) * (alpha + 1) / (2 * ratios["unit_f"])
    return {"noise_in": float(np.sqrt(emitters + ota ** 2 + plates)), "noise_dvbe": delta,
            "noise_vbe_r": right, "noise_x1_ota": x1, "noise_poly": poly}


@dataclass
class Blocks:
    temperatures: np.ndarray
    vbe_l: np.ndarray
    vbe_r: np.ndarray
    ratios: dict
    amplifiers: dict
    vos_cmp: float
    noise: dict


def fit_sweep(temperatures, margin):
    """The grid carried on by its own step for margin on either side."""
    steps = np.unique(np.diff(temperatures))
    if len(steps) != 1:
        raise ModelError("a fit sweep needs an evenly spaced grid of two or more temperatures")
    step = steps[0]
    if margin % step:
        raise ModelError(f"fit margin {margin:g} C is not a whole number of {step:g} C steps")
    return np.arange(temperatures[0] - margin, temperatures[-1] + margin + step / 2, step)


def write_fit_tables(run, temperatures, vbe_l, vbe_r, alpha):
    """One file a temperature of the wide sweep, read by the decoder fit."""
    for index, temperature in enumerate(temperatures):
        values = {f"vbe_l_{pattern}": vbe_l[index, pattern] for pattern in range(PATTERNS)}
        values.update({f"vbe_r_{pattern}": vbe_r[index, pattern] for pattern in range(PATTERNS)})
        values["alpha"] = alpha
        write_parameters(run.folder / f"fit_{temperature:g}c.txt", values,
                         [f"front-end sweep for the decoder fit at {run.corner or 'the run corner'}, {temperature:g} C"])


def block_runs(run, temperatures, with_noise=True):
    """Every block run at the run's corner and sample.

    With a fit margin the front end is swept wider and its whole sweep
    written out, while the blocks keep the given grid.
    """
    temperatures = np.atleast_1d(np.asarray(temperatures, dtype=float))
    sweep = fit_sweep(temperatures, run.fit_margin) if run.fit_margin else temperatures
    swept, vbe_l, vbe_r = frontend(run, sweep)
    ratios = capacitors(run)
    if run.fit_margin:
        write_fit_tables(run, swept, vbe_l, vbe_r, ratios["alpha"])
        rows = np.flatnonzero(np.isin(swept, temperatures))
        temperatures, vbe_l, vbe_r = swept[rows], vbe_l[rows], vbe_r[rows]
    else:
        temperatures = swept
    amplifiers = otas(run)
    offset = comparator(run)
    found = {}
    if with_noise:
        index = int(np.argmin(np.abs(temperatures - NOISE_TEMPERATURE_C)))
        high, low = emitters(vbe_l[index], vbe_r[index])
        delta = (high - low).mean()
        mu = ratios["alpha"] * delta / (high.mean() + ratios["alpha"] * delta)
        found = noise(run, ratios, mu, ratios["alpha"])
    return Blocks(temperatures, vbe_l, vbe_r, ratios, amplifiers, offset, found)


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

def parameters(blocks, index, with_noise=False):
    """Model parameters at one temperature of the block runs."""
    values = {f"vbe_l_{pattern}": blocks.vbe_l[index, pattern] for pattern in range(PATTERNS)}
    values.update({f"vbe_r_{pattern}": blocks.vbe_r[index, pattern] for pattern in range(PATTERNS)})
    values.update({name: blocks.ratios[name] for name in ("alpha", "cu_ci1", "b", "k")})
    values.update(blocks.amplifiers)
    values["vos_cmp"] = blocks.vos_cmp
    if with_noise:
        values["noise_in"] = blocks.noise["noise_in"]
    return values


def write_parameters(path, values, comments=()):
    lines = [f"# {line}" for line in comments]
    lines += [f"{name:<9} {float(value):.9e}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_parameters(path):
    """Parameter file as a dictionary; the model itself is the strict reader."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def compile_model(folder, length, conversions=1, warmup=32, swap=True, tap=0, sources=None):
    """Controller and model for conversions of length clocks, back to back.

    swap sets the PNP swap mode, which +swap can still override at run
    time. tap > 0 also reports the count and residue after tap clocks of
    each conversion, which are those of a conversion of tap clocks.
    """
    name = f"wetherm_model_{length}x{conversions}" + ("" if swap else "_noswap") + (f"_tap{tap}" if tap else "")
    binary = Path(folder) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "wetherm_model_tb", f"-Pwetherm_model_tb.LENGTH={length}",
               f"-Pwetherm_model_tb.WARMUP={warmup}", f"-Pwetherm_model_tb.CONVERSIONS={conversions}",
               f"-Pwetherm_model_tb.SWAP={int(bool(swap))}", f"-Pwetherm_model_tb.TAP={tap}",
               "-o", str(binary)] + [str(source) for source in (sources or SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or re.search(r"sorry", result.stdout + result.stderr, re.I):
        raise ModelError("model did not compile\n" + result.stdout + result.stderr)
    return binary


def model_output(binary, parameter_file, conversions=1, seed=1, swap=None):
    """Counts and x1 residues (V) of the conversions, and of their taps."""
    command = ["vvp", "-n", str(binary), f"+model={parameter_file}", f"+seed={seed}"]
    if swap is not None:
        command.append(f"+swap={int(bool(swap))}")
    result = subprocess.run(command, capture_output=True, text=True)
    found = re.findall(r"^conversion (\d+) count (\d+) residue (\S+)$", result.stdout, re.M)
    taps = re.findall(r"^conversion (\d+) tap \d+ count (\d+) residue (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", result.stdout + result.stderr) or len(found) != conversions \
            or (taps and len(taps) != conversions):
        raise ModelError(f"model run on {parameter_file} failed (exit {result.returncode})\n"
                         + result.stdout[-2000:] + result.stderr[-2000:])
    return ([(int(count), float(residue)) for _, count, residue in found],
            [(int(count), float(residue)) for _, count, residue in taps])


def run_model(binary, parameter_file, conversions=1, seed=1, swap=None):
    """Counts and final x1 residues (V) of the conversions after reset."""
    return model_output(binary, parameter_file, conversions, seed, swap)[0]


def residue_counts(residue, values, swap=True):
    """The first integrator's residue in counts, from the charge balance.

    Over a conversion x1 gathers 2 Cu/C_i1 (alpha dVBE (N - count) -
    VBE count), so N mu = count + x1 C_i1 / (2 Cu (VBE + alpha dVBE)), with
    VBE from the emitter at 7 I_B, averaged over both swap states when the
    swap is on.
    """
    high, low = mean_emitters(values, swap)
    return residue / (2 * values["cu_ci1"] * (high + values["alpha"] * (high - low)))


def conversion(folder, temperature_c, length=128, warmup=32, swap=True):
    """Block runs at one temperature, then one model conversion from reset.

    Reads the corner and sample from signoff's environment and works in
    folder. Returns the count and the first integrator's final residue in
    volts and in counts, with the PNP swap on unless swap is False.
    """
    run = setting(folder)
    blocks = block_runs(run, [temperature_c], with_noise=False)
    values = parameters(blocks, 0)
    path = write_parameters(run.folder / f"model_{temperature_c:g}c.txt", values,
                            [f"block runs at {run.corner or 'the run corner'}, {temperature_c:g} C"])
    binary = compile_model(run.folder, length, 1, warmup, swap)
    count, residue = run_model(binary, path)[0]
    return {"count": count, "residue_v": residue, "residue_counts": float(residue_counts(residue, values, swap)),
            "parameters": path}
