import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
OSDI = os.path.join(ROOT, "build", "lunet_channel.osdi")
TOP = os.path.join(ROOT, "circuits", "lunet_afe.spice")
FIXTURE = os.path.join(ROOT, "benches", "fixture.sp")
AC_DECK = os.path.join(ROOT, "benches", "ac.sp")

PHOTODIODE = 1e-12
PULSE = 1e-6  # A, step of the transient check
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
ERRORS = re.compile(r"\berror\b|\bfatal\b|aborted|singular matrix|timestep too small|no such vector|not found", re.I)
ECHO = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    pass


def spice_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"cannot read the SPICE value {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not started by signoff: " + ", ".join(missing) + " unset")
    source = os.path.join(ROOT, "model", "lunet_channel.va")
    if not os.path.isfile(OSDI):
        raise BenchError(f"{OSDI} is missing; build it with 'make model' in the project root")
    if os.path.getmtime(OSDI) < os.path.getmtime(source):
        raise BenchError(f"{OSDI} is older than {source}; build it again with 'make model'")
    for path in (TOP, FIXTURE, AC_DECK):
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing")
    return {name: os.environ[name] for name in names}


def top_level():
    """Estimated wire loads and the dummy capacitor of lunet_afe."""
    wires = {}
    dummy = None
    with open(TOP) as handle:
        for line in handle:
            fields = line.split(";")[0].split()
            if fields and fields[0].startswith("cw_") and len(fields) == 4:
                wires[fields[0][3:]] = spice_value(fields[3])
            elif fields and fields[0] == "xdummy":
                dummy = " ".join(fields[3:])
    for name in ("sum_p", "sum_n", "tia_p", "tia_n", "post_p", "post_n", "out_p", "out_n", "vref"):
        if name not in wires:
            raise BenchError(f"no wire load cw_{name} in {TOP}")
    if dummy is None:
        raise BenchError(f"no dummy capacitor in {TOP}")
    return wires, dummy


# NGSPICE
class Simulator:
    def __init__(self, env):
        self.env = env
        self.folder = env["SIGNOFF_DIR"]

    def run(self, name, title, body, outputs=()):
        for output in outputs:
            path = os.path.join(self.folder, output)
            if os.path.exists(path):
                os.remove(path)
        with open(os.path.join(self.folder, name + ".sp"), "w") as handle:
            handle.write(f"{title}\n.include {self.env['SIGNOFF_HEADER']}\n.include {self.env['SIGNOFF_NETLIST']}\n")
            handle.write(body.strip() + "\n.end\n")
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(self.folder, name + ".log"), "w") as handle:
            handle.write(log)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp; see {name}.log")
        bad = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
        if bad:
            raise BenchError(f"ngspice on {name}.sp: {bad[0]}")
        values = {}
        for line in log.splitlines():
            match = ECHO.match(line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise BenchError(f"{name}.sp printed {line.strip()!r}")
        return values

    def table(self, output, count):
        """An ac table written by wrdata with a single scale: frequency, then complex columns."""
        path = os.path.join(self.folder, output)
        if not os.path.isfile(path):
            raise BenchError(f"{output} was not written")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[1] != 1 + 2 * count or data.shape[0] < 20 or not np.all(np.isfinite(data)):
            raise BenchError(f"{output} holds {data.shape[0]} x {data.shape[1]} values, not {count} complex columns")
        return data[:, 0], [data[:, 1 + 2 * column] + 1j * data[:, 2 + 2 * column] for column in range(count)]


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{deck} did not print " + ", ".join(missing))
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"{deck} gave no finite " + ", ".join(bad))
    return [values[name] for name in names]


CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

# The reference current comes as in the bench fixture.
BIAS = """
* BIAS
vdd vdd 0 {vdd}
iref 0 ibias 10u
rref ibias 0 10meg
cref ibias 0 1p
xbias ibias vdd vref ib_op_p ib_op_n ib_post ib_buf ib_comp ib_dac vdd 0 lunet_bias
"""


def trim_codes(vdd):
    """Code 31 with the rounding cell on the signal side, the static trim of the ac bench."""
    levels = {"code5": 0, "code4": vdd, "code3": vdd, "code2": vdd, "code1": vdd, "code0": vdd, "round": vdd}
    return "".join(f"v{name} {name} 0 {level}\n" for name, level in levels.items())


# MEASURES
def at_frequency(frequency, response, target):
    """Complex value at one frequency, interpolated in log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise BenchError(f"{target:g} Hz lies outside the sweep")
    position = np.log(frequency)
    return complex(np.interp(math.log(target), position, response.real)
                   + 1j * np.interp(math.log(target), position, response.imag))


def bandwidth(frequency, response, reference=1e5):
    """First -3 dB crossing above the reference frequency, interpolated in log-log."""
    magnitude = abs(response)
    start = int(np.searchsorted(frequency, reference))
    level = abs(at_frequency(frequency, response, reference)) / math.sqrt(2)
    for index in range(start, len(frequency) - 1):
        if magnitude[index] >= level > magnitude[index + 1]:
            share = math.log(magnitude[index] / level) / math.log(magnitude[index] / magnitude[index + 1])
            return math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
    raise BenchError("the response does not fall by 3 dB within the sweep")


def peaking_db(frequency, response, reference=1e5):
    magnitude = abs(response)
    return 20 * math.log10(magnitude.max() / abs(at_frequency(frequency, response, reference)))


# DAC
def dac_deck(sim, dummy, vdd):
    body = BIAS + f"""
vpark_op_p ib_op_p 0 0.7
vpark_op_n ib_op_n 0 0.7
vpark_post ib_post 0 0.7
vpark_buf ib_buf 0 0.7
vpark_comp vdd ib_comp 0.8

* TIA INPUTS AT VREF
esig sig_drive 0 vref 0 1
edum dum_drive 0 vref 0 1
vsig sig sig_drive 0
vdum dum dum_drive 0

* DEVICE UNDER TEST
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vround round 0 0
xdac sig dum code5 code4 code3 code2 code1 code0 round ib_dac vdd 0 lunet_dac

* DUMMY CAPACITOR
vcap cap 0 0
xcap cap 0 {dummy}
{CONTROL}
save vsig#branch vcap#branch
op
let sig_zero = -i(vsig)
set sig_zero = "$&sig_zero"
foreach source vcode5 vcode4 vcode3 vcode2 vcode1 vcode0
  alter $source dc={vdd}
end
op
let iu = (-i(vsig) - $sig_zero) / 63
echo "iu = $&iu"
alter vcap ac=1
ac lin 1 1meg 1meg
let c_dummy = -imag(i(vcap)) / (2 * pi * 1e6)
echo "c_dummy = $&c_dummy"
.endc
"""
    values = sim.run("dac", "lunet_dac unit current and the dummy capacitor", body)
    iu, c_dummy = need(values, ["iu", "c_dummy"], "dac.sp")
    return {"iu": iu, "c_dummy": c_dummy}


# POST-AMPLIFIER AND BUFFER
def post_deck(sim, wires, level_p, level_n):
    body = BIAS + f"""
vpark_op_p ib_op_p 0 0.7
vpark_op_n ib_op_n 0 0.7
vpark_dac ib_dac 0 0.7

* INPUT AT THE TIA OUTPUT LEVELS
vlevel_p level_p 0 {level_p}
vlevel_n level_n 0 {level_n}
ein_p drive_p level_p din 0 0.5
ein_n in_n level_n din 0 -0.5
vdin din 0 0 ac 1
vprobe_p drive_p in_p 0
vprobe_mid mid_p buffer_p 0

* CHAIN
* The comparator sits as in the static trim of the ac bench, with the clock high and guard high.
xpost in_p in_n mid_p mid_n ib_post vdd 0 lunet_postamp
xbuffer buffer_p mid_n outp outn ib_buf vdd 0 lunet_buffer
rclk vdd clk 1k
vguard guard vdd 0
xcomp outp outn clk guard comp ib_comp vdd 0 lunet_comparator
cw_post_p mid_p 0 {wires['post_p']}
cw_post_n mid_n 0 {wires['post_n']}
cw_out_p outp 0 {wires['out_p']}
cw_out_n outn 0 {wires['out_n']}
cload_p outp 0 200f
cload_n outn 0 200f
{CONTROL}
save in_p in_n mid_p mid_n outp outn vprobe_p#branch vprobe_mid#branch
op
let vcm = (v(outp) + v(outn)) / 2
echo "vcm = $&vcm"
ac dec 40 10k 3g
wrdata post.txt v(in_p) v(in_n) v(mid_p) v(mid_n) v(outp) v(outn) i(vprobe_mid)

* Input capacitance with one side driven, as the signal half drives it
alter ein_n gain=0
alter ein_p gain=1
ac lin 1 10meg 10meg
let c_input = imag(i(vprobe_p) / v(in_p)) / (2 * pi * 10e6)
echo "c_input = $&c_input"
.endc
"""
    values = sim.run("post", "lunet_postamp and lunet_buffer with the comparator and the output loads", body, ["post.txt"])
    vcm, c_input = need(values, ["vcm", "c_input"], "post.sp")
    frequency, (in_p, in_n, mid_p, mid_n, out_p, out_n, buffer_in) = sim.table("post.txt", 7)
    c_buffer = (at_frequency(frequency, buffer_in / mid_p, 10e6) / (2j * math.pi * 10e6)).real
    return {"vcm": vcm, "c_input": c_input, "c_buffer": c_buffer, "frequency": frequency,
            "post": (mid_p - mid_n) / (in_p - in_n), "buffer": (out_p - out_n) / (mid_p - mid_n)}


# EXTRACTED TIA
def tia_deck(sim, wires, dummy, vdd, c_buffer=None):
    """lunet_tia between the DAC and the post-amplifier; without c_buffer, the operating point alone."""
    analysis = "" if c_buffer is None else f"""
ac dec 20 1k 1g
wrdata tia.txt v(sum_p) v(fb_p) v(fb_n) i(vclose_p)
"""
    body = BIAS + f"""
vpark_buf ib_buf 0 0
vpark_comp ib_comp vdd 0

* INPUTS
iin 0 sum_p dc 0 ac 1
cpd sum_p 0 {PHOTODIODE}
cw_sum_p sum_p 0 {wires['sum_p']}
xdummy sum_n 0 {dummy}
cw_sum_n sum_n 0 {wires['sum_n']}
{trim_codes(vdd)}xdac sum_p sum_n code5 code4 code3 code2 code1 code0 round ib_dac vdd 0 lunet_dac

* DEVICE UNDER TEST
* Each loop is closed through a 0 V source, which reads the current into the feedback network.
xtia vref sum_p sum_n amp_p amp_n fb_p fb_n ib_op_p ib_op_n vdd 0 lunet_tia
vclose_p amp_p fb_p 0
vclose_n amp_n fb_n 0
cw_tia_p amp_p 0 {wires['tia_p']}
cw_tia_n amp_n 0 {wires['tia_n']}
cw_vref vref 0 {wires['vref']}

* LOAD
* The post-amplifier hangs on the op-amp side of each source, so the sources read Rf and Cf alone.
xpost amp_p amp_n post_p post_n ib_post vdd 0 lunet_postamp
cw_post_p post_p 0 {wires['post_p'] + (c_buffer or 0)}
cw_post_n post_n 0 {wires['post_n'] + (c_buffer or 0)}
{CONTROL}
save sum_p fb_p fb_n vref vclose_p#branch
op
let vref = v(vref)
let level_p = v(fb_p)
let level_n = v(fb_n)
echo "vref = $&vref"
echo "level_p = $&level_p"
echo "level_n = $&level_n"
{analysis}.endc
"""
    name = "tia_op" if c_buffer is None else "tia"
    values = sim.run(name, "extracted lunet_tia between the DAC and the post-amplifier", body,
                     [] if c_buffer is None else ["tia.txt"])
    vref, level_p, level_n = need(values, ["vref", "level_p", "level_n"], name + ".sp")
    result = {"vref": vref, "level_p": level_p, "level_n": level_n}
    if c_buffer is not None:
        frequency, (summing, out_p, out_n, network) = sim.table("tia.txt", 4)
        result.update(frequency=frequency, sum=summing, out_p=out_p, out_n=out_n, network=network)
    return result


# OP-AMP
def opamp_deck(sim, rf, cf, c_out):
    body = BIAS + f"""
vpark_op ib_op_n 0 0
vpark_post ib_post 0 0
vpark_buf ib_buf 0 0
vpark_dac ib_dac 0 0
vpark_comp ib_comp vdd 0

* Quiet copy of vref, set from the bias operating point
vquiet quiet 0 0.9

* DEVICE UNDER TEST
xop quiet inn out ib_op_p vdd 0 lunet_opamp

* TIA LOAD
* The loop holds the summing node at vref, so the output drives Rf and Cf into vref, and the post-amplifier.
rf out quiet {rf}
cf out quiet {cf}
cout out 0 {c_out}

* DC PATH
rdc out inn 1g
cdc inn drive 1
vin drive 0 dc 0 ac 1
{CONTROL}
save out inn vref
op
let vref = v(vref)
alter vquiet dc = vref
op
ac dec 20 1k 2g
wrdata opamp.txt v(inn) v(out)
.endc
"""
    sim.run("opamp", "lunet_opamp open loop with its TIA load", body, ["opamp.txt"])
    frequency, (inn, out) = sim.table("opamp.txt", 2)
    return frequency, -out / inn


# TRANSISTOR CHANNEL
def transistor_deck(sim):
    """The circuit of benches/ac.sp with a control block that writes the response."""
    lines = []
    with open(AC_DECK) as handle:
        for number, line in enumerate(handle):
            if number == 0:
                continue
            if line.strip().lower().startswith(".control"):
                break
            fields = line.split()
            if fields and fields[0].lower() == ".include":
                line = f".include {os.path.join(ROOT, fields[1])}\n"
            lines.append(line)
    body = "".join(lines) + f"""{CONTROL}
save outp outn
ac dec 40 10k 1g
wrdata channel.txt v(outp) v(outn)
.endc
"""
    sim.run("channel", "transistor channel as in the ac bench", body, ["channel.txt"])
    frequency, (out_p, out_n) = sim.table("channel.txt", 2)
    return frequency, out_p - out_n


# MODEL
def model_deck(sim, card):
    with open(os.path.join(sim.folder, "params.sp"), "w") as handle:
        handle.write(card)
    body = f"""
.include {FIXTURE}
.include params.sp

* The fixture's reference current has no bias block to feed, so it ends in a source.
xfixture pd ibias outp outn 0 lunet_fixture
vibias ibias 0 0
xtrim clk code5 code4 code3 code2 code1 code0 round guard vdd 0 lunet_trimmed
vdd vdd 0 {{vdd}}
ipd 0 pd dc 0 ac 1 pwl(0 0 20n 0 21n {PULSE})
nchannel pd code5 code4 code3 code2 code1 code0 round outp outn vdd 0 channel
{CONTROL}
pre_osdi {OSDI}
save outp outn
op
ac dec 40 10k 1g
wrdata model.txt v(outp) v(outn)
tran 0.2n 1u
let difference = v(outp) - v(outn)
meas tran before find difference at=19n
meas tran after find difference at=1u
let tran_zt = (after - before) / {PULSE}
echo "tran_zt = $&tran_zt"
.endc
"""
    values = sim.run("model", "Verilog-A channel model with the photodiode fixture", body, ["model.txt"])
    tran_zt, = need(values, ["tran_zt"], "model.sp")
    frequency, (out_p, out_n) = sim.table("model.txt", 2)
    return frequency, out_p - out_n, tran_zt


# FITS
def fit_opamp(frequency, gain):
    """A0 at 1 kHz, and two poles that give the gain at 10 MHz and the -135 degree point of the bench."""
    a0 = abs(at_frequency(frequency, gain, 1e3))
    if abs(np.angle(at_frequency(frequency, gain, 1e3), deg=True)) > 2:
        raise BenchError("the op-amp gain at 1 kHz is not yet flat")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero(phase < -135)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("the op-amp phase does not reach -135 degrees within the sweep")
    index = below[0]
    share = (phase[index - 1] + 135) / (phase[index - 1] - phase[index])
    f135 = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
    a10 = abs(at_frequency(frequency, gain, 10e6))
    pole2 = math.inf
    for _ in range(8):
        ratio = (a0 / a10) ** 2 / (1 + (10e6 / pole2) ** 2) - 1
        if ratio <= 0:
            raise BenchError("the op-amp gain at 10 MHz is not below A0")
        pole1 = 10e6 / math.sqrt(ratio)
        lag = 135 - math.degrees(math.atan(f135 / pole1))
        if not 0 < lag < 90:
            raise BenchError("no second pole fits the op-amp phase")
        pole2 = f135 / math.tan(math.radians(lag))
    return a0, pole1, pole2


def opamp_gain(frequency, a0, pole1, pole2):
    return a0 / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def tia_response(frequency, gain, rf, cf, cs):
    """Transimpedance of one half, output over input current with the sign taken out."""
    s = 2j * math.pi * frequency
    return gain / (s * cs + (1 / rf + s * cf) * (1 + gain))


def feedback_network(tia):
    """Rf at 1 kHz and Cf over 1 to 100 MHz, from the current into the feedback network."""
    frequency = tia["frequency"]
    network = tia["network"] / (tia["out_p"] - tia["sum"])
    inside = (frequency >= 1e6) & (frequency <= 1e8)
    capacitance = network.imag[inside] / (2 * math.pi * frequency[inside])
    return 1 / at_frequency(frequency, network, 1e3).real, float(np.median(capacitance))


def fit_tia(tia, rf, cf_network, a0, pole1, pole2):
    """Cf and the input capacitance fitted to the TIA's own response, with the op-amp fit and Rf.

    The fit runs on the differential output, because the dummy half picks up part of the signal
    through vref and the post-amplifier inputs, which the model's ideal vref leaves out.
    """
    frequency = tia["frequency"]
    target = -(tia["out_p"] - tia["out_n"])
    tia_bw = bandwidth(frequency, target)
    band = (frequency >= 1e6) & (frequency <= 1.5 * tia_bw)
    gain = opamp_gain(frequency[band], a0, pole1, pole2)

    def residual(x):
        ratio = np.log(tia_response(frequency[band], gain, rf, *np.exp(x)) / target[band])
        return np.concatenate([ratio.real, ratio.imag])

    x = np.log([cf_network, PHOTODIODE + 0.2e-12])
    for _ in range(40):
        error = residual(x)
        jacobian = np.stack([(residual(x + delta) - error) / 1e-6 for delta in np.eye(2) * 1e-6], axis=1)
        step = np.clip(np.linalg.lstsq(jacobian, -error, rcond=None)[0], -0.5, 0.5)
        x = x + step
    rms = float(np.sqrt(np.mean(residual(x) ** 2)))
    if np.max(abs(step)) > 1e-6 or rms > 0.05:
        raise BenchError(f"the TIA fit did not settle (last step {np.max(abs(step)):.2g}, rms {rms:.3g})")
    cf, cs = np.exp(x)
    if cs <= PHOTODIODE:
        raise BenchError(f"the TIA fit gives {cs * 1e15:.0f} fF at the input, less than the photodiode")
    return cf, cs - PHOTODIODE, tia_bw


# PARAMETER SET
def model_card(parameters):
    lines = [".model channel lunet_channel"]
    lines += [f"+ {name}={value:.6g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def main():
    env = environment()
    sim = Simulator(env)
    vdd = float(env["SIGNOFF_VDD"])
    wires, dummy = top_level()

    # BLOCKS
    dac = dac_deck(sim, dummy, vdd)
    levels = tia_deck(sim, wires, dummy, vdd)
    post = post_deck(sim, wires, levels["level_p"], levels["level_n"])
    tia = tia_deck(sim, wires, dummy, vdd, post["c_buffer"])
    rf, cf_network = feedback_network(tia)
    opamp = opamp_deck(sim, rf, cf_network, post["c_input"] + wires["tia_p"])

    # FITS
    a0, pole1, pole2 = fit_opamp(*opamp)
    cf, cin, tia_bw = fit_tia(tia, rf, cf_network, a0, pole1, pole2)
    frequency = post["frequency"]
    post_gain = abs(at_frequency(frequency, post["post"], 1e5))
    buffer_gain = abs(at_frequency(frequency, post["buffer"], 1e5))
    parameters = {
        "a0": a0, "pole1": pole1, "pole2": pole2, "vref": tia["vref"],
        "rf": rf, "cf": cf, "cin": cin, "cdummy": dac["c_dummy"],
        "post_gain": post_gain, "post_pole": bandwidth(frequency, post["post"]),
        "buffer_gain": buffer_gain, "buffer_pole": bandwidth(frequency, post["buffer"]),
        "vcm": post["vcm"], "iu": dac["iu"],
    }
    for name, value in parameters.items():
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"the fit gives {name} = {value}")

    # CHANNEL
    model_frequency, model, tran_zt = model_deck(sim, model_card(parameters))
    channel_frequency, channel = transistor_deck(sim)
    zt = abs(at_frequency(model_frequency, model, 1e5))
    bw = bandwidth(model_frequency, model)
    transistor_zt = abs(at_frequency(channel_frequency, channel, 1e5))
    transistor_bw = bandwidth(channel_frequency, channel)
    if abs(tran_zt / zt - 1) > 0.01:
        raise BenchError(f"the model's step gives {tran_zt:.0f} Ohm against {zt:.0f} Ohm in .ac")

    figures = {
        "bw_error_pct": 100 * abs(bw - transistor_bw) / transistor_bw,
        "bw_mhz": bw / 1e6,
        "zt_dbohm": 20 * math.log10(zt),
        "peaking_db": peaking_db(model_frequency, model),
        "tran_zt_dbohm": 20 * math.log10(tran_zt),
        "transistor_bw_mhz": transistor_bw / 1e6,
        "transistor_zt_dbohm": 20 * math.log10(transistor_zt),
        "transistor_peaking_db": peaking_db(channel_frequency, channel),
        "tia_bw_mhz": tia_bw / 1e6,
        "opamp_a0_db": 20 * math.log10(a0),
        "opamp_pole1_mhz": pole1 / 1e6,
        "opamp_pole2_mhz": pole2 / 1e6,
        "vref_v": tia["vref"],
        "rf_kohm": rf / 1e3,
        "cf_ff": cf * 1e15,
        "cf_network_ff": cf_network * 1e15,
        "cin_ff": cin * 1e15,
        "cdummy_ff": dac["c_dummy"] * 1e15,
        "post_gain": post_gain,
        "post_pole_mhz": parameters["post_pole"] / 1e6,
        "buffer_gain": buffer_gain,
        "buffer_pole_mhz": parameters["buffer_pole"] / 1e6,
        "vcm_v": post["vcm"],
        "iu_na": dac["iu"] * 1e9,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    with open(os.path.join(sim.folder, "params.txt"), "w") as handle:
        handle.writelines(f"{name} = {value:.6g}\n" for name, value in parameters.items())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
