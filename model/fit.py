# ------------------------------------------------------------------
# fit.py  model bench from block runs to latency agreement
# ------------------------------------------------------------------
"""Fits model/urbeam.va at one corner from block benches on the transistors.

Run through signoff as the command of the model bench. Every deck runs in
$SIGNOFF_DIR on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and every printed
figure is named for the model or for the transistors that made it.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from channel_text import DeckError, harness_for_run, top_without_includes  # noqa: E402

# Cc is the 25.8 um square cap_cmim of the amplifier, taken as drawn. The
# .ac table sets the gate network only relative to one of its elements.
C_COUPLING = 1e-12

# fbamp gm in the fast gear over the slow one, from its degeneration
GEAR = 2.4

# The model's bias settles with one time constant. The DAC's wire current
# settles within 1 % about 280 ns after en_bias.
TAU_WAKE = 60e-9

# Overdrives of the comparator steps, below the trip point
OVERDRIVES = (5e-3, 10e-3, 20e-3, 40e-3, 80e-3, 160e-3)
STEP_FIRST = 50e-9
STEP_PERIOD = 45e-9
STEP_LOW = 20e-9

# DAC codes: zero, each bit alone, the default and full scale
CODES = (0, 1, 2, 4, 8, 16, 32, 30, 63)

# One photon after arm, as in the train bench, and a short tail for the count
PHOTON_AT = 880e-9
STOP = 900e-9

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
                   r"^Undefined parameter|Unable to open input file|failed!", re.I)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


BenchError = DeckError


# supply, enable and bias block of the block decks
BIASED = """Vdd      vdd      0        {vdd}
Vhigh    high     0        {vdd}
Ren      high     en_bias  1k
Xref     0        iref     benchref
Xbias    vdd 0 iref en_bias nb pb                            bias"""


# ---------------------------------------------------------------- runs
def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR", "VDD", "CORNER")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this through signoff") from None


def start(deck, folder, name):
    (folder / f"{name}.sp").write_text(deck)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                               stdout=log, stderr=subprocess.STDOUT, text=True)
    return name, process, log


def finish(job, folder):
    name, process, log = job
    code = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text()
    bad = [line for line in text.split("\n")
           if ERROR.search(line)]
    if code != 0 or bad:
        raise BenchError(f"ngspice failed on {name}.sp: {(bad or ['exit code %d' % code])[0].strip()}")
    return text


def run(deck, folder, name):
    return finish(start(deck, folder, name), folder)


def value(log, name, deck):
    found = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", log)
    if not found:
        raise BenchError(f"{deck} printed no {name}")
    number = float(found[-1])
    if not math.isfinite(number):
        raise BenchError(f"{deck} printed {name} = {number}")
    return number


def compile_model(root, folder):
    target = folder / "urbeam.osdi"
    done = subprocess.run(["openvaf", str(root / "model" / "urbeam.va"), "-o", str(target)],
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on model/urbeam.va: {done.stdout.strip()[-300:]}")


# ---------------------------------------------------------------- deck text
def shared(env, root, folder, transistors=True):
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    parts = [f".include {env['HEADER']}"]
    if transistors:
        parts += [f".include {env['NETLIST']}", top_without_includes(root)]
    parts += [f".include {cells}", (root / "benches" / "snspd.sp").read_text(), harness_for_run(root, folder)]
    return "\n".join(parts)


def frontend_deck(common):
    return f"""* urbeam model bench, front end small signal and swing
{common}
Vdd      vdd      0        {{vdd}}
Vhigh    high     0        {{vdd}}
Ren      high     en_bias  1k
Vpre     preset   0        0
Vhold    hold     0        0
Rrep     replica  0        1k
Rquench  quench   0        1k
Rqw1     qw1      0        1k
Rqw0     high     qw0      1k
Rd5      d5       0        1k
Rd4      high     d4       1k
Rd3      high     d3       1k
Rd2      high     d2       1k
Rd1      high     d1       1k
Rd0      d0       0        1k
Xref     0        iref     benchref

Xbias    vdd 0 iref en_bias nb pb                            bias
Xrefs    vdd 0 pb en_bias vref_fb vref_cmp                   refs
Xdac     vdd 0 nb pb en_bias d5 d4 d3 d2 d1 d0 det           dac
Xsh      vdd 0 det quench qw1 qw0                            shunt
Xamp     vdd 0 det nb pb vload vref_fb replica preset aout en_bias hold amp
Xfb      vdd 0 pb aout vref_fb preset vload                  fbamp
Xcmp     vdd 0 pb aout vref_cmp fire                         comparator
Xw_fire  fire     0        cparasitic c=2f
Xw_fb    vref_fb  0        cparasitic c=5f
Xw_cmp   vref_cmp 0        cparasitic c=5f
Xw_det   det      0        cparasitic c=6f
Xw_aout  aout     0        cparasitic c=5f
Xw_vl    vload    0        cparasitic c=3f

* The inductor stands for the wire at DC and is open across the band, so
* the admittance at det is the macro's own.
Lwire    det      0        1
Iac      0        det      dc 0 ac 1u
Ipos     0        det      pulse(0 20u 10n 0.2n 0.2n 20n)
Ineg     det      0        pulse(0 20u 50n 0.2n 0.2n 20n)

.nodeset v(aout)={{0.434*vdd}} v(vload)=0.44
.options method=gear reltol=1e-4

.control
op
let op_aout = v(aout)
let op_vref_fb = v(vref_fb)
let op_det_mv = 1000*v(det)
let op_id = @n.xamp.xin.nsg13_lv_nmos[ids]
let op_gm = @n.xamp.xin.nsg13_lv_nmos[gm]
let op_n_ut = op_id/op_gm
echo "op_aout = $&op_aout"
echo "op_vref_fb = $&op_vref_fb"
echo "op_det_mv = $&op_det_mv"
echo "op_n_ut = $&op_n_ut"

ac dec 20 100k 1g
let det_re  = real(v(det))
let det_im  = imag(v(det))
let gate_re = real(v(xamp.gate))
let gate_im = imag(v(xamp.gate))
let aout_re = real(v(aout))
let aout_im = imag(v(aout))
let hz      = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata ac.txt hz det_re det_im gate_re gate_im aout_re aout_im

* A 1 H wire stalls the transient step, and 1 mH takes under 5 uA of a pulse.
alter lwire = 1m
tran 0.1n 90n
let aout_v = v(aout)
wrdata swing.txt aout_v
quit
.endc
.end
"""


def static_deck(common, vdd):
    lines = []
    for code in CODES:
        for bit in range(6):
            lines.append(f"alter vd{bit} dc = {vdd if code >> bit & 1 else 0:g}")
        lines += ["op", "let i_code = i(v.xwire.vwire)", f'echo "dac_code_{code} = $&i_code"']
    lines += ["alter vq dc = 0", "op", "let r_sh = v(pad)/i(vsense)", 'echo "shunt_open = $&r_sh"',
              f"alter vq dc = {vdd:g}"]
    for code in range(4):
        lines += [f"alter vqw1 dc = {vdd if code >> 1 & 1 else 0:g}", f"alter vqw0 dc = {vdd if code & 1 else 0:g}",
                  "op", "let r_sh = v(pad)/i(vsense)", f'echo "shunt_qw_{code} = $&r_sh"']
    codes = "\n".join(f"Vd{bit}      b{bit}       0        0\nRd{bit}      b{bit}       d{bit}       1k" for bit in range(6))
    return f"""* urbeam model bench, DAC and shunt by code at DC
{common}
{BIASED}

* DAC by code into the superconducting wire, held at DC
{codes}
Xdac     vdd 0 nb pb en_bias d5 d4 d3 d2 d1 d0 det           dac
Xwire    det      photon   0        snspd
Rphoton  photon   0        1k
Lclamp   xwire.rhs 0       1k

* shunt by code, fed through 72 kOhm of rppd
Xfeed    vdd      feed     0 rppd w=1u l=278u b=0
Vsense   feed     pad      0
Vq       q_src    0        {{vdd}}
Rq       q_src    quench   1k
Vqw1     w1_src   0        0
Rqw1     w1_src   qw1      1k
Vqw0     w0_src   0        0
Rqw0     w0_src   qw0      1k
Xsh      vdd 0 pad quench qw1 qw0                            shunt

.options method=gear reltol=1e-4

.control
{chr(10).join(lines)}
quit
.endc
.end
"""


def threshold_deck(common, vdd):
    return f"""* urbeam model bench, comparator trip point
{common}
{BIASED}
Xrefs    vdd 0 pb en_bias vref_fb vref_cmp                   refs
Xw_fb    vref_fb  0        cparasitic c=5f
Xw_cmp   vref_cmp 0        cparasitic c=5f

* aout from a source through 10 kOhm of rppd
Vaout    drive    0        0.5
Xrsrc    drive    aout     0 rppd w=1u l=38u b=0
Xcmp     vdd 0 pb aout vref_cmp fire                         comparator
Xw_fire  fire     0        cparasitic c=2f

.options method=gear reltol=1e-4

* aout is swept down, as it falls when it fires a count.
.control
dc Vaout 0.5 0.25 -1m
meas dc trip when v(fire)={vdd / 2:g} cross=1
quit
.endc
.end
"""


def quench_deck(common, vdd, v_base, v_th):
    points = ["0", f"{v_base:.5g}"]
    for index, overdrive in enumerate(OVERDRIVES):
        begin = STEP_FIRST + index * STEP_PERIOD
        low = v_th - overdrive
        points += [f"{begin * 1e9:.4g}n", f"{v_base:.5g}", f"{begin * 1e9 + 0.1:.4g}n", f"{low:.5g}",
                   f"{(begin + STEP_LOW) * 1e9:.4g}n", f"{low:.5g}", f"{(begin + STEP_LOW) * 1e9 + 0.1:.4g}n",
                   f"{v_base:.5g}"]
    stop = STEP_FIRST + len(OVERDRIVES) * STEP_PERIOD
    pwl = " ".join(points)
    return f"""* urbeam model bench, comparator, latch and delay on aout steps
{common}
{BIASED}
Xrefs    vdd 0 pb en_bias vref_fb vref_cmp                   refs
Xw_fb    vref_fb  0        cparasitic c=5f
Xw_cmp   vref_cmp 0        cparasitic c=5f

* arm after the operating point, hold low
Varm     arming   0        pwl(0 0 20n 0 20.1n {{vdd}})
Xarmbuf  arm      arming   vdd 0 sg13g2_buf_1
Xholdlo  hold     vdd 0 sg13g2_tielo

* aout steps through 10 kOhm of rppd into the amplifier's load budget
Vaout    drive    0        pwl({pwl})
Xrsrc    drive    aout     0 rppd w=1u l=38u b=0
Xcaout   aout     0        cparasitic c=30f

Xcmp     vdd 0 pb aout vref_cmp fire                         comparator
Xlatch   vdd 0 fire rst arm hold count quench                latch
Xdelay   vdd 0 nb pb count rst                               delay
Xw_fire  fire     0        cparasitic c=2f
Xw_rst   rst      0        cparasitic c=3f
Xw_q     quench   0        cparasitic c=5f
Xcpin    count    0        cparasitic c=20f
Xcbuf    count_out count   vdd 0 sg13g2_buf_1

* shunt at qw = 1 on a pad fed through 72 kOhm of rppd, about the wire's bias
Xlo      low      vdd 0 sg13g2_tielo
Xhi      high_t   vdd 0 sg13g2_tiehi
Xfeed    vdd      pad      0 rppd w=1u l=278u b=0
Xsh      vdd 0 pad quench low high_t                         shunt
Xw_pad   pad      0        cparasitic c=6f

.options method=gear reltol=1e-4
.save v(aout) v(fire) v(count) v(rst) v(pad)
.tran 0.2n {stop * 1e9:.4g}n
.control
run
set wr_singlescale
set wr_vecnames
let aout_v  = v(aout)
let fire_v  = v(fire)
let count_v = v(count)
let rst_v   = v(rst)
let pad_v   = v(pad)
wrdata steps.txt aout_v fire_v count_v rst_v pad_v
quit
.endc
.end
"""


def channel_deck(common, what, osdi=False):
    load = "pre_osdi urbeam.osdi\n" if osdi else ""
    return f"""* urbeam model bench, one photon after arm, {what}
{common}
Vdd      vdd      0        pwl(0 0 5n {{vdd}})
Ven      en       0        pwl(0 0 20n 0 20.1n {{vdd}})
Iph      0        photon   pulse(0 1u {PHOTON_AT * 1e9:.4g}n 20p 20p 100p)
Xh       vdd 0 en photon det count arm harness

* The step is held to 0.25 ns as in the train bench, since the pad rings
* near 560 MHz after the shunt opens, and it integrates by trap, as the
* train bench does, since gear met NaN there as the latch switched.
.options method=trap reltol=1e-3
.save v(count) v(arm) v(det) i(v.xh.xdet.vphoton)
.tran 1n {STOP * 1e9:.4g}n 0 0.25n uic
.control
{load}run
let count  = v(count)
let photon = i(v.xh.xdet.vphoton)
let arm    = v(arm)
let pad    = v(det)
set wr_singlescale
set wr_vecnames
wrdata events.txt count photon arm pad
* The deck has its own .tran, which batch mode would run again.
quit
.endc
.end
"""


def model_wrapper(parameters):
    card = "\n".join(f"+ {name:<10} = {number:.6g}" for name, number in parameters.items())
    return f"""
.subckt urbeam vdd vss det iref dac5 dac4 dac3 dac2 dac1 dac0 qw1 qw0
+              en_bias replica preset hold arm count
Nchan    vdd vss det iref dac5 dac4 dac3 dac2 dac1 dac0 qw1 qw0 en_bias replica preset hold arm count urbeam_fit
.ends urbeam

.model urbeam_fit urbeam_va
{card}
"""


# ---------------------------------------------------------------- fits
def fit_frontend(folder, log):
    v_base = value(log, "op_aout", "frontend")
    det_mv = value(log, "op_det_mv", "frontend")
    if abs(det_mv) > 1:
        raise BenchError(f"the front end found det at {det_mv:.3g} mV, not held at 0 V")
    n_ut = value(log, "op_n_ut", "frontend")
    if not 0.01 < n_ut < 0.3:
        raise BenchError(f"the input device runs at Id/gm = {n_ut:.3g} V")
    table = measure.read_table(folder / "ac.txt", ["hz", "det_re", "det_im", "gate_re", "gate_im",
                                                   "aout_re", "aout_im"])
    freq = table["hz"]
    det = table["det_re"] + 1j * table["det_im"]
    gate = table["gate_re"] + 1j * table["gate_im"]
    aout = table["aout_re"] + 1j * table["aout_im"]

    amplifier = measure.fit_amplifier(freq, aout / gate)
    peak_db, corner_hz = measure.band(freq, aout / gate)
    coupling = measure.fit_coupling(freq, gate / det, C_COUPLING)
    pad = (freq >= 30e6) & (freq <= 300e6)
    c_det = measure.det_capacitance(freq[pad], 1e-6 / det[pad], C_COUPLING, coupling["c_gate"], coupling["r_b"],
                                    coupling["c_f"], coupling["r_f"])

    swing = measure.read_table(folder / "swing.txt", ["time", "aout_v"])
    v_low, v_high = measure.swing(swing["aout_v"], v_base)
    return {
        "v_base": v_base, "n_ut": n_ut, "amplifier": amplifier, "coupling": coupling, "c_det": c_det,
        "v_low": v_low, "v_high": v_high, "peak_db": peak_db, "corner_hz": corner_hz,
        "gain30_db": measure.gain_db_at(freq, aout / gate, 30e6),
    }


def fit_static(log, threshold_log):
    currents = [value(log, f"dac_code_{code}", "static") for code in CODES]
    dac = measure.fit_dac(CODES, currents)
    r_open = value(log, "shunt_open", "static")
    r_closed = [value(log, f"shunt_qw_{code}", "static") for code in range(4)]
    return {"v_th": value(threshold_log, "trip", "threshold"), "dac": dac, "currents": dict(zip(CODES, currents)),
            "r_open": r_open, "r_closed": r_closed, "g_legs": measure.shunt_conductances(r_open, r_closed)}


def fit_quench(folder, vdd, front, static):
    v_th = static["v_th"]
    table = measure.read_table(folder / "steps.txt", ["time", "aout_v", "fire_v", "count_v", "rst_v", "pad_v"])
    starts = [STEP_FIRST + index * STEP_PERIOD for index in range(len(OVERDRIVES))]
    steps = measure.step_delays(table["time"], table["aout_v"], table["fire_v"], table["count_v"],
                                table["rst_v"], v_th, vdd, starts)
    comparator = measure.fit_comparator(table["time"], table["aout_v"], v_th, starts,
                                        [entry["fire"] for entry in steps])
    latch = measure.fit_latch([entry["count"] - entry["fire"] for entry in steps])
    t_ramp = measure.ramp_time([entry["width"] for entry in steps], [entry["blank"] for entry in steps],
                               latch["tau_set"])
    edges = measure.shunt_edges(table["time"], table["count_v"], table["pad_v"], vdd, starts)
    shunt = measure.fit_shunt([entry["close"] for entry in edges], [entry["open"] for entry in edges],
                              front["c_det"], static["g_legs"][1], float(np.mean([entry["v_open"] for entry in edges])),
                              float(np.mean([entry["v_closed"] for entry in edges])))
    return {"steps": steps, "comparator": comparator, "latch": latch, "t_ramp": t_ramp, "edges": edges,
            "shunt": shunt}


def parameters(front, static, quench):
    amplifier, coupling, dac = front["amplifier"], front["coupling"], static["dac"]
    found = {
        "r_read": static["r_open"], "c_det": front["c_det"], "c_c": C_COUPLING,
        "c_gate": coupling["c_gate"], "r_b": coupling["r_b"], "c_f": coupling["c_f"], "r_f": coupling["r_f"],
        "gain": amplifier["gain"], "tau_1": amplifier["tau_1"], "tau_2": amplifier["tau_2"],
        "n_ut": front["n_ut"], "v_base": front["v_base"], "v_low": front["v_low"], "v_high": front["v_high"],
        "tau_loop": amplifier["tau_loop"], "gear": GEAR,
        "v_th": static["v_th"], "v_od": quench["comparator"]["v_od"],
        "tau_cmp": quench["comparator"]["tau_cmp"],
        "tau_set": quench["latch"]["tau_set"], "t_ramp": quench["t_ramp"],
        "tau_close": quench["shunt"]["tau_close"], "tau_open": quench["shunt"]["tau_open"],
        "i_zero": dac["i_zero"], "tau_wake": TAU_WAKE,
    }
    found.update({f"g_leg{code}": conductance for code, conductance in enumerate(static["g_legs"])})
    found.update({f"i_bit{bit}": max(current, 0.0) for bit, current in enumerate(dac["i_bits"])})
    return found


def write_parameters(path, fitted, corner):
    """The fitted model card as JSON, for runs of the model outside this bench."""
    bad = [name for name, number in fitted.items() if not math.isfinite(number)]
    if bad:
        raise BenchError(f"the fit left {', '.join(bad)} not finite")
    text = json.dumps({"corner": corner, "model": "urbeam_va", "parameters": fitted}, indent=1, sort_keys=True)
    Path(path).write_text(text + "\n")


def read_parameters(path):
    """{name: value} of a card written by write_parameters."""
    try:
        record = json.loads(Path(path).read_text())
        fitted = record["parameters"]
        corner = record["corner"]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise BenchError(f"{path} is not a card of fitted parameters") from None
    if not isinstance(fitted, dict) or not fitted:
        raise BenchError(f"{path} holds no parameters")
    if not all(isinstance(number, (int, float)) and math.isfinite(number) for number in fitted.values()):
        raise BenchError(f"{path} holds a parameter that is not a finite number")
    return corner, {name: float(number) for name, number in fitted.items()}


def channel_run(folder, vdd):
    """Latency of the one-photon run, and the pad as count rises."""
    table = measure.read_table(folder / "events.txt", ["time", "count", "photon", "arm", "pad"])
    arm = measure.crossing(table["time"], table["arm"], 0.5 * vdd, True)
    if arm > PHOTON_AT:
        raise BenchError(f"arm rose at {arm * 1e9:.4g} ns, after the photon")
    latency = measure.latency(table["time"], table["photon"], table["count"], vdd, arm)
    photon = measure.crossing(table["time"], table["photon"], 0.5 * float(np.max(table["photon"])), True, arm)
    return latency, measure.value_at(table["time"], table["pad"], photon + latency)


# ---------------------------------------------------------------- bench
def main():
    running = []
    try:
        env = environment()
        root = Path.cwd()
        folder = Path(env["DIR"])
        vdd = float(env["VDD"])
        transistors = shared(env, root, folder)

        # The whole channel runs beside the block benches.
        channel_dir = folder / "channel"
        channel_dir.mkdir(exist_ok=True)
        channel = start(channel_deck(shared(env, root, channel_dir), "transistors"), channel_dir, "channel")
        running.append(channel[1])

        frontend = start(frontend_deck(transistors), folder, "frontend")
        running.append(frontend[1])
        threshold_log = run(threshold_deck(transistors, vdd), folder, "threshold")
        static = fit_static(run(static_deck(transistors, vdd), folder, "static"), threshold_log)
        front = fit_frontend(folder, finish(frontend, folder))
        run(quench_deck(transistors, vdd, front["v_base"], static["v_th"]), folder, "quench")
        quench = fit_quench(folder, vdd, front, static)
        fitted = parameters(front, static, quench)
        write_parameters(folder / "parameters.json", fitted, env["CORNER"])

        compile_model(root, folder)
        model_dir = folder / "model"
        model_dir.mkdir(exist_ok=True)
        (model_dir / "urbeam.osdi").write_bytes((folder / "urbeam.osdi").read_bytes())
        model_text = shared(env, root, model_dir, transistors=False) + model_wrapper(fitted)
        run(channel_deck(model_text, "model", osdi=True), model_dir, "model")
        model_latency, model_pad = channel_run(model_dir, vdd)

        finish(channel, channel_dir)
        transistor_latency, transistor_pad = channel_run(channel_dir, vdd)
        error = measure.error_pct(model_latency, transistor_latency)
    except (BenchError, MeasureError, OSError) as error_found:
        print(f"model fit: {error_found}", file=sys.stderr)
        return 1
    finally:
        # A failed fit must not leave the channel run going.
        for process in running:
            if process.poll() is None:
                process.kill()
                process.wait()

    amplifier = front["amplifier"]
    figures = [
        ("transistor_gain_db", front["peak_db"]),
        ("transistor_bandwidth_mhz", front["corner_hz"] / 1e6),
        ("transistor_gain30_db", front["gain30_db"]),
        ("transistor_v_base_v", front["v_base"]),
        ("transistor_swing_low_v", front["v_low"]),
        ("transistor_v_th_v", static["v_th"]),
        ("transistor_r_read_ohm", static["r_open"]),
        *((f"transistor_r_shunt_qw{code}_ohm", value_) for code, value_ in enumerate(static["r_closed"])),
        *((f"transistor_i_dac_code{code}_ua", current * 1e6) for code, current in static["currents"].items()),
        *((f"transistor_cmp_delay_{od * 1e3:g}mv_ns", entry["fire"] * 1e9)
          for od, entry in zip(OVERDRIVES, quench["steps"])),
        *((f"model_cmp_delay_{od * 1e3:g}mv_ns", delay * 1e9)
          for od, delay in zip(OVERDRIVES, quench["comparator"]["delays"])),
        ("transistor_td_ns", float(np.mean([entry["width"] for entry in quench["steps"]])) * 1e9),
        ("transistor_blank_ns", float(np.mean([entry["blank"] for entry in quench["steps"]])) * 1e9),
        ("transistor_shunt_close_ns", float(np.mean([entry["close"] for entry in quench["edges"]])) * 1e9),
        ("transistor_shunt_open_ns", float(np.mean([entry["open"] for entry in quench["edges"]])) * 1e9),
        ("model_gain", amplifier["gain"]),
        ("model_tau_1_ns", amplifier["tau_1"] * 1e9),
        ("model_tau_2_ns", amplifier["tau_2"] * 1e9),
        ("model_tau_loop_ns", amplifier["tau_loop"] * 1e9),
        ("model_ac_fit_rms", amplifier["fit_rms"]),
        ("model_c_det_ff", fitted["c_det"] * 1e15),
        ("model_c_gate_ff", fitted["c_gate"] * 1e15),
        ("model_r_b_kohm", fitted["r_b"] / 1e3),
        ("model_c_f_ff", fitted["c_f"] * 1e15),
        ("model_r_f_kohm", fitted["r_f"] / 1e3),
        ("model_coupling_fit_rms", front["coupling"]["fit_rms"]),
        ("model_n_ut_mv", fitted["n_ut"] * 1e3),
        ("model_v_od_mv", fitted["v_od"] * 1e3),
        ("model_tau_cmp_ns", fitted["tau_cmp"] * 1e9),
        ("model_tau_set_ns", fitted["tau_set"] * 1e9),
        ("model_t_ramp_ns", fitted["t_ramp"] * 1e9),
        ("model_tau_close_ns", fitted["tau_close"] * 1e9),
        ("model_tau_open_ns", fitted["tau_open"] * 1e9),
        ("model_dac_worst_na", static["dac"]["worst_a"] * 1e9),
        ("model_pad_at_count_mv", model_pad * 1e3),
        ("transistor_pad_at_count_mv", transistor_pad * 1e3),
        ("model_latency_ns", model_latency * 1e9),
        ("transistor_latency_ns", transistor_latency * 1e9),
        ("latency_error_pct", error),
    ]
    for name, number in figures:
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
