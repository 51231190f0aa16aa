# ------------------------------------------------------------------
# dark_run.py  dark-count bench with noise sized from .noise
# ------------------------------------------------------------------
"""Runs the dark bench at one corner and sample, as a signoff command.

Transistors make no noise in an ngspice transient. The bench therefore
first runs .noise on the biased channel, and sizes a seeded white current
at the amplifier's gate so that the noise at aout has the rms that .noise
gives. The transient then wakes the channel through the sequencer and
counts in the dark. Both decks run in $SIGNOFF_DIR on $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import train_events  # noqa: E402
from channel_text import DeckError, harness_for_run, top_without_includes  # noqa: E402

# Seeded noise samples every SAMPLE_S, so the injected current is white up
# to 1 / (2 SAMPLE_S), seven times the amplifier's bandwidth. .noise is
# integrated to NOISE_HZ, fifteen times that bandwidth, and its whole rms is
# put into the narrower band, where the comparator passes it more readily.
# Each sample is a breakpoint, and at 4 ns they held the step near 0.3 ns.
SAMPLE_S = 8e-9
BAND_HZ = 1.0 / (2.0 * SAMPLE_S)
NOISE_HZ = 125e6

# The dark time starts once the sequencer arms, about 825 ns after en.
# The transient starts from zero with the supply ramping, since an
# operating point of the sleeping channel does not converge at ss_cold.
STOP_S = 2.9e-6

# Largest step of the dark transient. Half of it counts the same and keeps
# aout's margin to the threshold within 0.1 mV (design notes, section 4.3).
STEP_S = 2e-9

# ngspice sets a noise source's next breakpoint only when a step lands on
# the present one. One missed sample holds the noise at its last value for
# the rest of the run, as at this step beside the harness's pulse clock, so
# the run must show the noise still changing within two samples of its end.
HELD_SAMPLES = 2

# The bench clock feeds only the sequencer's bridge, which switches at
# 0.6 V. Each edge of the harness's pulse is a breakpoint that cut the 1 ns
# step to a tenth, so the dark deck clocks the sequencer with a sine, which
# sets none and rises through mid-supply 5 ns into each cycle, as before.
SINE_CLOCK = "Vclk    clk_src vss sin({vdd/2} {vdd/2} 50meg 0 0 -90)"

# det of the superconducting wire sits within microvolts of 0 V; a latched
# wire holds it near 100 mV.
LATCHED_MV = 5.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DarkError(DeckError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR", "VDD")}
    except KeyError as missing:
        raise DarkError(f"{missing.args[0]} is not set; run this through signoff") from None


def run(deck, folder, log_name):
    deck_path = folder / f"{log_name}.sp"
    deck_path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{log_name}.log").write_text(done.stdout)
    bad = [line for line in done.stdout.split("\n")
           if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small", line)]
    if done.returncode != 0 or bad:
        raise DarkError(f"ngspice failed on {deck_path.name}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    return done.stdout


def value(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})", log)
    if not found:
        raise DarkError(f"the noise run printed no {name}")
    number = float(found[-1])
    if not math.isfinite(number):
        raise DarkError(f"the noise run printed {name} = {number}")
    return number


def sine_clocked(harness):
    """The harness with its Icarus sequencer clocked by a sine."""
    start = harness.find(".subckt sequencer ")
    end = harness.find(".ends sequencer\n", start)
    if start < 0 or end < 0:
        raise DarkError("benches/harness.sp has no sequencer subcircuit")
    block, count = re.subn(r"(?m)^Vclk\s.*$", SINE_CLOCK, harness[start:end])
    if count != 1:
        raise DarkError("the sequencer of benches/harness.sp has no single Vclk")
    return harness[:start] + block + harness[end:]


def common(env, root, folder):
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return "\n".join([
        f".include {env['HEADER']}",
        f".include {env['NETLIST']}",
        f".include {cells}",
        top_without_includes(root),
        (root / "benches" / "snspd.sp").read_text(),
        sine_clocked(harness_for_run(root, folder)),
    ])


def noise_deck(shared):
    return f"""* urbeam dark, noise sizing on the biased channel
{shared}
Vdd     vdd     0 {{vdd}}
Xq      vdd 0 det photon count biased
Rph     photon  0 1k
Iac     0       xq.xdut.xamp.gate dc 0 ac 1
* The wire model also has a latched DC solution, which gmin stepping
* finds at ss_cold. The inductor holds the model's hotspot state at zero
* in this small-signal deck only, so the one DC state is the
* superconducting one.
Lclamp  xq.xdet.rhs 0 1k
.nodeset v(det)=0 v(xq.xdut.aout)={{0.434*vdd}} v(xq.xdut.vload)=0.44
.options method=gear
.control
op
let op_det_mv = 1000*v(det)
print op_det_mv
noise v(xq.xdut.aout) Iac dec 20 1k {NOISE_HZ:g}
setplot noise2
let vn_aout = onoise_total
ac dec 20 1k {BAND_HZ:g}
let h2 = mag(v(xq.xdut.aout))^2
let fr = real(frequency)
let last = length(fr) - 1
let width = fr[1,last] - fr[0,last - 1]
let middle = 0.5*(h2[1,last] + h2[0,last - 1])
let gain_band = mean(width*middle)*last
let sigma_gate = sqrt(noise2.vn_aout^2/gain_band/(2*{SAMPLE_S:g}))
let vn_aout_mv = 1e3*noise2.vn_aout
print vn_aout_mv sigma_gate
.endc
.end
"""


def dark_deck(shared, sigma):
    return f"""* urbeam dark, wake and {STOP_S * 1e6:g} us without photons
{shared}
Vdd     vdd     0 pwl(0 0 5n {{vdd}})
Ven     en      0 pwl(0 0 20n 0 20.1n {{vdd}})
Rph     photon  0 1k
Xh      vdd 0 en photon det count arm harness
* The noise enters at the gate, not the pad, since a random step at the
* pad rings the bond wire and pad at 560 MHz and held the step to a few
* picoseconds for the whole run.
Inoise  0       xh.xdut.xamp.gate trrandom(2 {SAMPLE_S:g} 0 {sigma:.6e} 0)
* Trapezoidal integration, as in the train deck: with gear, ngspice met
* NaN as the latch switched (design notes, section 4.3.1).
.options method=trap reltol=1e-3
.save v(count) v(arm) v(en) v(photon) i(v.xh.xdet.vwire) @inoise[current]
.tran 1n {STOP_S:g} 0 {STEP_S:g} uic
.control
run
let count  = v(count)
let photon = v(photon)
let wire   = i(v.xh.xdet.vwire)
let en     = v(en)
let arm    = v(arm)
let noise  = @inoise[current]
set wr_singlescale
set wr_vecnames
wrdata events.txt count photon wire en arm noise
* The deck has its own .tran, which batch mode would run again.
quit
.endc
.end
"""


def noise_held(events, sample_s=SAMPLE_S, held=HELD_SAMPLES):
    """Time from which the seeded noise stopped changing, or None."""
    time = events["time"]
    if "noise" not in events:
        raise DarkError("the dark run wrote no noise column")
    changes = np.nonzero(np.diff(events["noise"]) != 0)[0]
    if len(changes) == 0:
        return float(time[0])
    last = float(time[changes[-1] + 1])
    return last if time[-1] - last > held * sample_s else None


def main():
    try:
        env = environment()
        root = Path.cwd()
        folder = Path(env["DIR"])
        shared = common(env, root, folder)
        log = run(noise_deck(shared), folder, "noise")
        det_mv = value(log, "op_det_mv")
        if abs(det_mv) > LATCHED_MV:
            raise DarkError(f"the noise run found det at {det_mv:.3g} mV, a latched wire, not the armed channel")
        vn_aout_mv = value(log, "vn_aout_mv")
        sigma = value(log, "sigma_gate")
        if sigma <= 0:
            raise DarkError(f"the noise run sized the gate noise at {sigma}")
        run(dark_deck(shared, sigma), folder, "dark")
        events = train_events.read_events(folder / "events.txt")
        held = noise_held(events)
        if held is not None:
            raise DarkError(f"the seeded noise held one value from {held * 1e9:.1f} ns to the end")
        figures = train_events.score_dark(events, float(env["VDD"]))
    except (DeckError, train_events.EventsError, OSError) as error:
        print(f"dark_run: {error}", file=sys.stderr)
        return 1
    print(f"vn_aout_mv = {vn_aout_mv:.6g}")
    print(f"noise_na = {sigma * 1e9:.6g}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}" if isinstance(number, float) else f"{name} = {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
