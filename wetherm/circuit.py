# ---------------------------------------------------------------------------
# circuit.py    whole-circuit deck and its figures
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .decode import HEADER
from .measure import average, crossings, decisions, ideal_count, pointer_errors, sample_at, swap_errors
from .spice import kit_cells, subcircuits

ROOT = Path(__file__).resolve().parent.parent

LENGTH = 128
WARMUP = 32
# Reset release and start sit halfway between clock edges. d_cosim cannot
# step Icarus back when ngspice rejects a time step, and two inputs that
# change within one step (start crossing its threshold on the supply ramp
# as ph1 rose) stopped a run with a time reversal.
RESET_RELEASE_US = 2.25
START_US = 1.25

# The emitters are read this long before each right-plate edge. The edge
# itself couples through the right-plate switches and the sampling banks
# and dips the emitters by 2 to 5 mV at its midpoint, after the charge has
# been taken.
EMITTER_LEAD_S = 5e-9

# Nets written by ngspice, in this order after time
COUNT_BITS = [f"count{index}" for index in range(13)]
PROBES = ["bs", "ph1", "xana.ph1c", "xana.ph2", "xana.vbe_l", "xana.vbe_r",
          "xana.xmod.x1p", "xana.xmod.x1n", "xana.xmod.x2p", "xana.xmod.x2n",
          "int_rst", "done", "swap", "count_swap", "isup"] + [f"dem{index}" for index in range(8)] + COUNT_BITS


class CircuitError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def drawn_alpha(modulator):
    """Alpha as the count of unit instances in each half of the alpha bank."""
    positive = len(re.findall(r"^XCAP\d+\s", modulator, re.M | re.I))
    negative = len(re.findall(r"^XCAN\d+\s", modulator, re.M | re.I))
    reference = len(re.findall(r"^XCRP\d+\s", modulator, re.M | re.I))
    if not positive or positive != negative or reference != 1:
        raise CircuitError(f"alpha bank not understood: {positive} XCAP, {negative} XCAN, {reference} XCRP units")
    return positive


def controller(folder, warmup):
    binary = folder / "wetherm_ctrl_cosim.vvp"
    command = ["iverilog", "-g2012", f"-Pwetherm_ctrl_cosim.LENGTH={LENGTH}",
               f"-Pwetherm_ctrl_cosim.WARMUP={warmup}", "-o", str(binary),
               str(ROOT / "rtl/wetherm_ctrl_cosim.sv"), str(ROOT / "rtl/wetherm_ctrl.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CircuitError("controller did not compile\n" + result.stdout + result.stderr)
    return binary


def deck(folder, vdd, warmup, ramp_us=1.0, clock_us=1.5, release_us=RESET_RELEASE_US,
         stop_us=None, analysis=None, initial="", saves="", name="circuit", swap=True):
    """The whole-circuit deck: supply ramp, clock start, reset release and analysis.

    swap sets the controller's PNP swap mode, on in the product.
    """
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    modulator = (ROOT / "circuits/wetherm_modulator.sp").read_text()
    analog = (ROOT / "circuits/wetherm_analog.sp").read_text()
    binary = controller(folder, warmup)
    if stop_us is None:
        stop_us = release_us + warmup + LENGTH + 4
    if analysis is None:
        analysis = f"tran 20n {stop_us}u 0 20n uic"
    data = folder / f"{name}_waves.txt" if name != "circuit" else folder / "waves.txt"
    supply = f"pwl(0 0 {ramp_us}u {vdd})" if ramp_us else f"dc {vdd}"
    dem = " ".join(f"d{index}" for index in range(7, -1, -1))
    count = " ".join(f"c{index}" for index in range(12, -1, -1))
    text = f"""wetherm whole-circuit conversion
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
{kit_cells([modulator, analog, "sky130_fd_sc_hd__buf_2"], set(subcircuits(netlist)))}
.include {ROOT / "circuits/wetherm_modulator.sp"}
.include {ROOT / "circuits/wetherm_analog.sp"}
* KLU with the kit's HSPICE mode. The clock starts after the supply ramp:
* with ph1 riding the ramp across the bridge threshold, a rejected step
* took d_cosim back in time at fast and 25 C (design notes 1.56, 1.57).
.option method=gear klu

* supplies, analog top alone on VDD
VSUP  vsup   0      {supply}
RSUP  vsup   VDD    10
VDIG  vdig   0      {supply}
CDEC  VDD    0      100p

* clock, 1 MHz behind a kit buffer
VCK   ckin   0      pulse(0 {vdd} {clock_us}u 2n 2n 498n 1u)
RCK   ckin   ckr    1k
XCKB  ckr    0 0 vdig vdig CLK sky130_fd_sc_hd__buf_2

* sensor
XANA  VDD 0 CLK dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 int_rst swap ph1 bs wetherm_analog

* controller through d_cosim, reset released after the supply ramp
VRST  rst    0      pwl(0 0 {release_us}u 0 {release_us + 0.002}u {vdd})
VSTA  start  0      pwl(0 0 {START_US}u 0 {START_US + 0.002}u {vdd})
VSWE  swapen 0      {vdd if swap else 0}
.model to_digital adc_bridge in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=100p fall_delay=100p
.model to_analog  dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model control    d_cosim simulation="ivlng" sim_args=["{binary}"]
AIN   [ph1 rst start bs swapen] [dclk drst dstart dbs dswe] to_digital
ACTL  [dclk drst dstart dbs dswe] [{dem} dswap dint ddone dbusy dcswap {count}] control
AOUT  [d0 d1 d2 d3 d4 d5 d6 d7 dswap dint ddone dcswap] [a0 a1 a2 a3 a4 a5 a6 a7 aswap aint done count_swap] to_analog
ACNT  [{count}] [{" ".join(reversed(COUNT_BITS))}] to_analog

* controller drivers
XDB0  a0     0 0 vdig vdig dem0    sky130_fd_sc_hd__buf_2
XDB1  a1     0 0 vdig vdig dem1    sky130_fd_sc_hd__buf_2
XDB2  a2     0 0 vdig vdig dem2    sky130_fd_sc_hd__buf_2
XDB3  a3     0 0 vdig vdig dem3    sky130_fd_sc_hd__buf_2
XDB4  a4     0 0 vdig vdig dem4    sky130_fd_sc_hd__buf_2
XDB5  a5     0 0 vdig vdig dem5    sky130_fd_sc_hd__buf_2
XDB6  a6     0 0 vdig vdig dem6    sky130_fd_sc_hd__buf_2
XDB7  a7     0 0 vdig vdig dem7    sky130_fd_sc_hd__buf_2
XDBR  aint   0 0 vdig vdig int_rst sky130_fd_sc_hd__buf_2
XDBS  aswap  0 0 vdig vdig swap    sky130_fd_sc_hd__buf_2

* wire loads of the controller outputs
CW0   dem0    0 10f
CW1   dem1    0 10f
CW2   dem2    0 10f
CW3   dem3    0 10f
CW4   dem4    0 10f
CW5   dem5    0 10f
CW6   dem6    0 10f
CW7   dem7    0 10f
CWR   int_rst 0 10f
CWS   swap    0 10f
CWB   bs      0 5f
{initial}

.control
* XSPICE drops trtol to 1 once a bridge is present, which triples the time
* points; the analog side keeps the default truncation tolerance.
set xtrtol=7
save {" ".join(f"v({name})" for name in PROBES if name != "isup")} i(vsup) {saves}
{analysis}
let isup = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata {data} {" ".join(f"v({name})" if name != "isup" else name for name in PROBES)}
.endc
.end
"""
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path, data


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def read_table(path, names):
    if not path.is_file():
        raise CircuitError(f"{path.name} was not written")
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(names) + 1 or len(table) < 100:
        raise CircuitError(f"{path.name} has shape {table.shape}, expected {len(names) + 1} columns")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


def controller_count(time, waves, vdd, at):
    """The 13-bit count that the controller holds at a given instant."""
    value = 0
    for index, name in enumerate(COUNT_BITS):
        level = float(sample_at(time, waves[name], np.array([at]))[0])
        if 0.1 * vdd < level < 0.9 * vdd:
            raise CircuitError(f"controller output {name} is at {level:.3f} V, neither 0 nor 1")
        value |= int(level > vdd / 2) << index
    return value


def latch_held(time, waves, half):
    """Stop where bs moved while the comparator was in reset.

    With ph1c low both NAND inputs of the comparator's latch sit at VDD, so
    the latch holds and bs cannot move. A move there is the solver taking the
    latch's other stable state within one time step (design notes 1.52), and
    the run's decisions and charges no longer belong to the circuit.
    """
    moves = np.sort(np.concatenate([crossings(time, waves["bs"], half, rising=True),
                                    crossings(time, waves["bs"], half, rising=False)]))
    decided = crossings(time, waves["xana.ph1c"], half, rising=True)
    if not len(decided):
        raise CircuitError("ph1c never rose")
    moves = moves[moves > decided[0]]
    held = moves[sample_at(time, waves["xana.ph1c"], moves) < half]
    if len(held):
        instants = ", ".join(f"{instant * 1e6:.4f}" for instant in held[:5])
        raise CircuitError(f"bs moved {len(held)} times while the comparator was in reset (at {instants} us): "
                           "the solver flipped the latch")


def figures(time, waves, vdd, alpha, conversion=0):
    half = vdd / 2
    done = crossings(time, waves["done"], half, rising=True)
    if len(done) <= conversion:
        raise CircuitError(f"the controller asserted done {len(done)} times, conversion {conversion} is missing")
    release = crossings(time, waves["int_rst"], half, rising=False)
    release = release[release < done[conversion]]
    if not len(release):
        raise CircuitError("int_rst never fell before done")

    # clocks of the conversion: int_rst falls just after the ph1 edge that
    # starts the first one, and the next edge reads its decision
    edges = crossings(time, waves["ph1"], half, rising=True)
    edges = edges[np.searchsorted(edges, release[-1]) - 1:]
    if len(edges) < LENGTH + 1 or edges[0] > release[-1]:
        raise CircuitError(f"only {len(edges)} ph1 edges from the release of int_rst")
    edges = edges[:LENGTH + 1]
    clock_starts, read_edges = edges[:-1], edges[1:]
    bits = decisions(time, waves["bs"], read_edges, half)
    latch_held(time, waves, half)

    counted = controller_count(time, waves, vdd, done[conversion] + 0.3e-6)
    mode = bool(sample_at(time, waves["count_swap"], np.array([done[conversion] + 0.3e-6]))[0] > half)
    if counted != int(bits.sum()):
        raise CircuitError(f"controller count {counted} differs from the {int(bits.sum())} ones read on bs")

    # DEM lines and swap state of each clock; the 7 I_B emitter is Q_L in
    # swap state 1, where the lines are one-cold
    states = np.array([sample_at(time, waves[f"dem{index}"], clock_starts + 0.5e-6) for index in range(8)]).T > half
    swapped = sample_at(time, waves["swap"], clock_starts + 0.5e-6) > half
    pointers = states ^ swapped[:, None]

    # emitters just before the right plates open: end of ph1 and end of ph2
    ph1_ends = crossings(time, waves["ph1"], half, rising=False)
    ph2_ends = crossings(time, waves["xana.ph2"], half, rising=False)
    first = [ph1_ends[(ph1_ends > start) & (ph1_ends < stop)] for start, stop in zip(clock_starts, read_edges)]
    second = [ph2_ends[(ph2_ends > start) & (ph2_ends < stop)] for start, stop in zip(clock_starts, read_edges)]
    if any(len(found) != 1 for found in first + second):
        raise CircuitError("a conversion clock has not exactly one end of ph1 and one of ph2")
    first = np.array([found[0] for found in first])
    second = np.array([found[0] for found in second])
    before_first, before_second = first - EMITTER_LEAD_S, second - EMITTER_LEAD_S
    vbe_l = (sample_at(time, waves["xana.vbe_l"], before_first) + sample_at(time, waves["xana.vbe_l"], before_second)) / 2
    vbe_r = (sample_at(time, waves["xana.vbe_r"], before_first) + sample_at(time, waves["xana.vbe_r"], before_second)) / 2
    vbe_high = np.where(swapped, vbe_l, vbe_r)
    vbe_low = np.where(swapped, vbe_r, vbe_l)
    ideal = ideal_count(bits, vbe_high - vbe_low, vbe_high, alpha)

    # integrator states
    x1 = waves["xana.xmod.x1p"] - waves["xana.xmod.x1n"]
    x2 = waves["xana.xmod.x2p"] - waves["xana.xmod.x2n"]
    inside = (time >= clock_starts[0]) & (time <= read_edges[-1])

    # v from the end of ph2 to 1 ns before ph1c rises; the comparator's
    # kickback moves x2 from there on and leaves no charge
    decide = crossings(time, waves["xana.ph1c"], half, rising=True)
    decide = np.array([decide[(decide > edge) & (decide < edge + 0.5e-6)][0] for edge in read_edges[:-1]])
    moved = sample_at(time, x2, decide - 1e-9) - sample_at(time, x2, second[:-1])

    return {
        "count": counted,
        "ideal_count": ideal,
        "ideal_error_counts": abs(counted - ideal),
        "mu": counted / LENGTH,
        "alpha": alpha,
        "supply_ua": average(time, waves["isup"], clock_starts[0], read_edges[-1]) * 1e6,
        "x1_peak_v": float(np.abs(x1[inside]).max()),
        "x2_peak_v": float(np.abs(x2[inside]).max()),
        "x1_residue_v": float(sample_at(time, x1, second[-1])[0]),
        "v_move_mv": float(np.abs(moved).max()) * 1e3,
        "vbe_mv": float(vbe_high.mean()) * 1e3,
        "dvbe_mv": float((vbe_high - vbe_low).mean()) * 1e3,
        "pointer_errors": pointer_errors(bits, pointers),
        "swap_errors": swap_errors(bits, pointers, swapped, enabled=mode),
        "swap_clocks": int(swapped.sum()),
        "count_swap": int(mode),
    }, bits


def write_stream(path, bits):
    text = "".join(str(int(bit)) for bit in bits)
    lines = [HEADER, f"clocks = {len(bits)}"] + [text[start:start + 64] for start in range(0, len(text), 64)]
    path.write_text("\n".join(lines) + "\n")


def setting():
    """Run folder, supply and drawn alpha, from signoff's environment."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT"):
        if not os.environ.get(name):
            raise CircuitError(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    alpha = drawn_alpha((ROOT / "circuits/wetherm_modulator.sp").read_text())
    return folder, vdd, alpha
