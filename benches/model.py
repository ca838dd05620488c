# ----------------------------------------------------------------------------
# model.py   Model bench: block runs, stage model and chain comparison
# ----------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from potash import measure, model, twotone  # noqa: E402
from potash.measure import MeasureError  # noqa: E402

# ============================================================================
# Bench constants
# ============================================================================
LO_HZ          = 2.44e9
RF_HZ          = 2.45e9
IMAGE_HZ       = 2 * LO_HZ - RF_HZ
IF_HZ          = RF_HZ - LO_HZ
MIXER_F1_HZ    = LO_HZ + 80e6
MIXER_F2_HZ    = LO_HZ + 120e6
MIXER_SPAN_S   = 25e-9
LNA_F1_HZ      = 2.44e9
LNA_F2_HZ      = 2.46e9
LNA_SPAN_S     = 50e-9
LNA_TONE_V     = 20e-3      # EMF of each tone, -30 dBm available
CHAIN_SPAN_S   = 100e-9
PORT_PEAK_V    = 1e-3       # -50 dBm available into 50 ohm
SYNC_MAX_S     = 100e-9     # PD falling to bias_en, latest REF phase
ENABLE_AT_S    = 10e-9
CURRENT_BAND   = 0.03
CM_BAND_V      = 0.020

DECKS = ["model_blocks", "model_lna", "model_mixer", "model_wake", "model_chain"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# ============================================================================
# Runs
# ============================================================================

def assemble(name):
    """Header and netlist from signoff, then the deck with $ROOT resolved."""
    with open(os.path.join(ROOT, "benches", name + ".sp")) as handle:
        title, body = handle.read().split("\n", 1)
    deck = "\n".join([title,
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      body.replace("$ROOT", os.path.abspath(ROOT))])
    path = name + ".run.sp"
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def simulate(name):
    """Run one deck and return the figures it echoed.

    ngspice can exit 0 after an aborted analysis, so its log is read too.
    """
    deck = assemble(name)
    log = name + ".log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0 or re.search(r"aborted|timestep too small|error", text, re.IGNORECASE):
        raise MeasureError(f"ngspice failed on {name}, see {os.path.abspath(log)}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def echoed(figures, name):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise MeasureError(f"no {name} in the block run")
    return value


def amplitude(record, name, frequency, span):
    return measure.tone_amplitude(record["time"], record[name], frequency, span * frequency)


def bins(record, name, frequencies, span):
    """Peak amplitudes of several tones over the last span, which holds whole
    periods of each."""
    time, value = twotone.last_span(record["time"], record[name], span)
    return [abs(twotone.bin_amplitude(time, value, frequency)) for frequency in frequencies]


# ============================================================================
# Stage figures
# ============================================================================

def lna_stage():
    sweep = measure.read_wrdata("model_lna_sp.txt", ["s11r", "s11i", "s21r", "s21i",
                                             "s12r", "s12i", "s22r", "s22i"])
    network = model.lna_network(sweep["time"],
                                sweep["s11r"] + 1j * sweep["s11i"],
                                sweep["s21r"] + 1j * sweep["s21i"],
                                sweep["s12r"] + 1j * sweep["s12i"],
                                sweep["s22r"] + 1j * sweep["s22i"])
    noise = measure.read_wrdata("model_lna_noise.txt", ["lna_in_noise"])
    drive = measure.read_wrdata("model_lna_ac.txt", ["vgs_gain"])

    def at(columns, name, frequency):
        return model.at_frequency(columns[name], columns["time"], frequency)

    gain = model.lna_voltage_gain(network, RF_HZ)
    iip3, margin = lna_two_tone()
    return {
        "stage": model.Stage("lna", gain,
                             model.noise_factor(at(noise, "lna_in_noise", RF_HZ)), iip3),
        "static_iip3": lna_static_iip3(at(drive, "vgs_gain", RF_HZ)),
        "im5_margin_db": margin,
        "image_factor": (model.noise_factor(at(noise, "lna_in_noise", IMAGE_HZ))
                         * (model.lna_voltage_gain(network, IMAGE_HZ) / gain) ** 2),
        "s11_db": 20 * math.log10(abs(model.at_frequency(model.lna_input_reflection(network),
                                                         network.f, RF_HZ))),
        "network": network,
    }


def lna_two_tone():
    """Input IIP3 as a tone's EMF, the lower of the two sides at the gates,
    and the margin of the products over the fifth order."""
    f1, f2 = LNA_F1_HZ, LNA_F2_HZ
    record = measure.read_wrdata("model_lna.txt", ["gates"])
    time, gates = twotone.last_span(record["time"], record["gates"], LNA_SPAN_S)
    margin = twotone.fifth_order_margin(time, gates, f1, f2)
    if margin < twotone.FIFTH_ORDER_DB:
        raise MeasureError(f"the LNA's products stand only {margin:.1f} dB over the fifth order")

    tone1, tone2, low, high = bins(record, "gates", [f1, f2, 2 * f1 - f2, 2 * f2 - f1], LNA_SPAN_S)
    sides = [model.two_tone_iip3(LNA_TONE_V, LNA_TONE_V, tone1, low),
             model.two_tone_iip3(LNA_TONE_V, LNA_TONE_V, tone2, high)]
    return min(sides), margin


def lna_static_iip3(vgs_gain):
    """M1's drain current against its gate voltage, referred to the port
    through the gate-source voltage gain of the match, for comparison only."""
    dc = measure.read_wrdata("model_lna_dc.txt", ["i_lna"])
    first, third = model.odd_terms(dc["time"], dc["i_lna"])
    return model.iip3_from_terms(first, third) / vgs_gain


def mixer_stage(blocks, mixer, bb_gain):
    """Gates to IF nodes, from the running mixer's two-tone run.

    Each IF tone is referred to its IF current through the IF node's own
    impedance, so the gain is carried to 10 MHz and the products compare
    with the tones. The intercept is the low side, whose product falls at
    40 MHz near the receive IF. The high side's product at 160 MHz lies far
    down the IF node's roll-off and is returned for comparison only.
    """
    f1, f2 = MIXER_F1_HZ, MIXER_F2_HZ
    gate1, gate2 = bins(mixer, "gates", [f1, f2], MIXER_SPAN_S)
    outputs = bins(mixer, "mixer_out", [f - LO_HZ for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1)],
                   MIXER_SPAN_S)
    impedances = [echoed(blocks, f"z_if_{megahertz}") for megahertz in (80, 120, 40, 160)]
    current1, current2, current_low, current_high = [
        output / impedance for output, impedance in zip(outputs, impedances)]
    gain = current1 / gate1 * echoed(blocks, "z_if_10")

    # white noise at the IF keeps its density when the LO commutates, while
    # the signal sees the conversion gain
    density = echoed(blocks, "if_out_noise") / (gain * bb_gain)
    stage = model.Stage("mixer", gain, 1 + model.noise_factor(density),
                        model.two_tone_iip3(gate1, gate2, current1, current_low),
                        echoed(blocks, "op_mix_offset"))
    return stage, model.two_tone_iip3(gate2, gate1, current2, current_high)


def mixer_static_iip3():
    """The pair's odd terms from its DC transfer with one LO phase on, for
    comparison only: the running mixer's products stand well above them."""
    dc = measure.read_wrdata("model_mix_dc.txt", ["v_mix"])
    first, third = model.odd_terms(dc["time"], dc["v_mix"])
    return model.iip3_from_terms(first, third)


def follower_stage(blocks):
    dc = measure.read_wrdata("model_bb_dc.txt", ["v_bb"])
    first, third = model.odd_terms(dc["time"], dc["v_bb"])
    # noise after the gates is counted with the mixer
    return model.Stage("followers", echoed(blocks, "bb_gain_if"), 1.0,
                       model.iip3_from_terms(first, third),
                       echoed(blocks, "op_bb_offset"))


# ============================================================================
# Wake-up from time constants
# ============================================================================

def wake_estimate():
    record = measure.read_wrdata("model_wake.txt", ["i_lna", "i_mx", "out_cm"])
    time = record["time"]
    bands = {"i_lna": None, "i_mx": None, "out_cm": CM_BAND_V}
    settle = {}
    taus = {}
    for name, band in bands.items():
        final = measure.mean_between(time, record[name], time[-1] - 50e-9, time[-1])
        tau, start, excursion = model.time_constant(time, record[name], final)
        band = CURRENT_BAND * abs(final) if band is None else band
        settle[name] = model.settle_estimate(start, tau, excursion, band) - ENABLE_AT_S
        taus[name] = tau
    return SYNC_MAX_S + max(settle.values()), taus


# ============================================================================
# Main
# ============================================================================

def main():
    # signoff starts a command in the project's root
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    os.chdir(folder)

    blocks = {}
    for name in DECKS:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        blocks.update(simulate(name))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"{name}_cpu_s = {seconds:.1f}")
    for name, value in evaluate(blocks).items():
        print(f"{name} = {value:.6g}")
    print("model: nf_db and nf_dsb_db are estimates from .noise with the LO static, "
          "because the mixer is clocked", file=sys.stderr)


def evaluate(blocks):
    mixer = measure.read_wrdata("model_mixer.txt", ["gates", "mixer_out", "bb_out", "port"])
    chain = measure.read_wrdata("model_chain.txt", ["bb_out"])

    lna = lna_stage()
    followers = follower_stage(blocks)
    mixing, mixer_high_side = mixer_stage(blocks, mixer, followers.gain)
    stages = [lna["stage"], mixing, followers]

    # conversion gain against the available port voltage
    cg_model = 20 * math.log10(2 * model.cascade_gain(stages))
    cg_chain = 20 * math.log10(amplitude(chain, "bb_out", IF_HZ, CHAIN_SPAN_S) / PORT_PEAK_V)

    # noise of the signal band alone, then with the image band folded in
    factor = model.friis(stages)
    factor_ssb = factor + lna["image_factor"]

    # LO leakage to the outputs and back to the port
    lo_gates = amplitude(mixer, "gates", LO_HZ, MIXER_SPAN_S)
    lo_mixer = amplitude(mixer, "mixer_out", LO_HZ, MIXER_SPAN_S)
    lo_out = lo_mixer * echoed(blocks, "bb_gain_lo")
    lo_port = lo_gates * model.lna_reverse_gain(lna["network"], LO_HZ)

    wake, taus = wake_estimate()

    figures = {
        "cg_db":            cg_model,
        "cg_chain_db":      cg_chain,
        "cg_error_db":      abs(cg_model - cg_chain),
        "iip3_dbm":         model.available_dbm(model.cascade_iip3(stages)),
        "nf_db":            10 * math.log10(factor_ssb),
        "nf_dsb_db":        10 * math.log10(factor),
        "lna_gain_db":      20 * math.log10(lna["stage"].gain),
        "lna_nf_db":        lna["stage"].noise_figure_db,
        "lna_iip3_dbm":     model.available_dbm(lna["stage"].iip3),
        "lna_static_iip3_dbm": model.available_dbm(lna["static_iip3"]),
        "lna_im5_margin_db": lna["im5_margin_db"],
        "lna_s11_db":       lna["s11_db"],
        "mixer_cg_db":      20 * math.log10(mixing.gain),
        "mixer_nf_db":      mixing.noise_figure_db,
        "mixer_iip3_mv":    1e3 * mixing.iip3,
        "mixer_iip3_high_mv": 1e3 * mixer_high_side,
        "mixer_static_iip3_mv": 1e3 * mixer_static_iip3(),
        "bb_gain_db":       20 * math.log10(followers.gain),
        "bb_iip3_mv":       1e3 * followers.iip3,
        "bb_p1db_mv":       1e3 * model.compressed_input(followers.iip3),
        "offset_mv":        1e3 * model.output_offset(stages),
        "lo_out_mv":        1e3 * lo_out,
        "lo_out_tran_mv":   1e3 * amplitude(mixer, "bb_out", LO_HZ, MIXER_SPAN_S),
        "lo_port_dbm":      model.delivered_dbm(lo_port),
        "lo_port_tran_dbm": model.delivered_dbm(amplitude(mixer, "port", LO_HZ, MIXER_SPAN_S)),
        "wake_ns":          1e9 * wake,
        "tau_lna_ns":       1e9 * taus["i_lna"],
        "tau_mixer_ns":     1e9 * taus["i_mx"],
        "tau_out_cm_ns":    1e9 * taus["out_cm"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
