# ============================================================================
# model.py                  tanh OTA model against the transistor section
# ============================================================================

import os

import numpy as np

from measure import ac, band, data, fit, noise, spectrum
from measure.runs import command_base, folder, simulate, table, write

SETTINGS   = {"500": ("if_500", "iq_500", 500.0),
              "2k":  ("if_2k", "iq_2k", 2000.0),
              "8k":  ("if_8k", "iq_8k", 8000.0)}
COMPARED   = ("500", "8k")
SWEPT      = "2k"
VCM        = 0.5
LOAD       = 1e-12 + 8e-15
THD_LEVEL  = -40.0
TONE       = 400.0
PERIODS    = 8
BAND       = (1.0, 80e3)
SPAN       = 3.0


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

def setting_lines(tag):
    current_f, current_q, _ = SETTINGS[tag]
    return [".include $ROOT/benches/settings.spice",
            f".param i_f = {{{current_f}}}  i_q = {{{current_q}}}"]


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def characterise(path, nominal):
    voltage, current, current_q = table(os.path.join(path, "transfer.dat"), ["v-sweep", "iout", "ioutq"])
    frequency, gm, phase, gm_q, phase_q, cap = table(
        os.path.join(path, "gm.dat"), ["frequency", "gm_mag", "gm_phase", "gmq_mag", "gmq_phase", "cap"])
    _, go, go_q = table(os.path.join(path, "go.dat"), ["frequency", "go", "goq"])
    noise_frequency, density = table(os.path.join(path, "noise.dat"), ["frequency", "inoise_spectrum"])
    noise_frequency_q, density_q = table(os.path.join(path, "noiseq.dat"), ["frequency", "inoise_spectrum"])

    # node capacitor and the section's f0 from the integrator's gm
    c_node = fit.at_frequency(frequency, cap, nominal)
    if not c_node > 0:
        raise data.MeasureError("node capacitance is not positive")
    f0 = gm[0] / (2 * np.pi * (c_node + LOAD))

    result = {"c_node": c_node, "f0": f0}
    for name, suffix, transfer, magnitude, angle, out, freq_noise, spectral in (
            ("integrator", "", current, gm, phase, go, noise_frequency, density),
            ("q_amplifier", "q", current_q, gm_q, phase_q, go_q, noise_frequency_q, density_q)):
        tanh = fit.tanh_transfer(voltage, transfer)
        lag = -fit.at_frequency(frequency, angle, f0)
        result[name] = {
            "imax": tanh["imax"], "vl": tanh["vl"], "vos": tanh["vos"], "fit_error": tanh["fit_error"],
            "gm": magnitude[0], "lag": lag, "fpole": fit.pole(f0, lag), "go": out[0],
            **capacitances(path, suffix, nominal),
            **fit.noise_density(freq_noise, spectral, BAND[0], nominal)}
    return result


def capacitances(path, suffix, nominal):
    band = (nominal / SPAN, nominal * SPAN)
    frequency, own_inp, cross = table(os.path.join(path, "inp.dat"), ["frequency", f"b{suffix}", f"bx{suffix}"])
    frequency_inn, own_inn = table(os.path.join(path, "inn.dat"), ["frequency", f"b{suffix}"])
    frequency_out, own_out = table(os.path.join(path, "go.dat"), ["frequency", f"bo{suffix}"])

    # each input's own, then the part shared with the other input
    c_inp = fit.capacitance(frequency, own_inp, *band)["c"]
    c_inn = fit.capacitance(frequency_inn, own_inn, *band)["c"]
    c_diff = fit.capacitance(frequency, -cross, *band)["c"]
    c_ground = (c_inp + c_inn) / 2 - c_diff
    if not c_ground >= 0:
        raise data.MeasureError(f"capacitance between the inputs exceeds each input's own in {path}")
    return {"c_inp": c_inp, "c_inn": c_inn, "cin": c_ground, "cdiff": c_diff,
            "cout": fit.capacitance(frequency_out, own_out, *band)["c"]}


def model_lines(tag, parameters):
    lines = [f"* fitted at the {tag} setting", f".param c_node = {parameters['c_node']:.6e}"]
    for name in ("integrator", "q_amplifier"):
        fitted = parameters[name]
        lines.append(f".model {name} wide_ota_model imax={fitted['imax']:.6e} vl={fitted['vl']:.6e} "
                     f"fpole={fitted['fpole']:.6e} go={fitted['go']:.6e} vcm={VCM} vos={fitted['vos']:.6e} "
                     f"cin={fitted['cin']:.6e} cdiff={fitted['cdiff']:.6e} cout={fitted['cout']:.6e} "
                     f"vnoise={fitted['white']:.6e} fknee={fitted['knee']:.6e}")
    return lines


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def amplitude_value(text):
    scale = {"m": 1e-3, "u": 1e-6}.get(text[-1], 1.0)
    return float(text.rstrip("mu")) * scale


def thd_sweep(path, deck, root):
    with open(os.path.join(root, deck)) as handle:
        lists = [line.split()[2:] for line in handle if line.startswith("foreach amplitude")]
    if len(lists) != 1:
        raise data.MeasureError(f"{deck} has no single amplitude list")
    amplitudes, levels = [], []
    for text in lists[0]:
        time, vin, lp = table(os.path.join(path, f"thd_{text}.dat"), ["time", "in", "lp"])
        amplitudes.append(amplitude_value(text))
        levels.append(spectrum.thd(time, vin, lp, TONE, PERIODS)["thd_dbc"])
    return np.array(amplitudes), np.array(levels)


def output_noise(path):
    frequency, density = table(os.path.join(path, "noise.dat"), ["frequency", "onoise_spectrum"])
    if BAND[1] > frequency[-1] or np.any(density <= 0):
        raise data.MeasureError(f"noise sweep in {path} does not reach {BAND[1]:g} Hz or is not positive")
    return np.sqrt(noise.integrate(frequency, density, *BAND))


def response(path):
    frequency, bandpass, _ = table(os.path.join(path, "ac.dat"), ["frequency", "bp_mag", "lp_mag"])
    return ac.measure(frequency, bandpass)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def errors(model, transistor):
    figures = {}
    for tag in COMPARED:
        figures[f"f0_error_{tag}_pct"] = 100 * (model[tag]["f0_hz"] / transistor[tag]["f0_hz"] - 1)
        figures[f"q_error_{tag}_pct"] = 100 * (model[tag]["q"] / transistor[tag]["q"] - 1)
    figures["f0_error_pct"] = fit.largest([figures[f"f0_error_{tag}_pct"] for tag in COMPARED])
    figures["q_error_pct"] = fit.largest([figures[f"q_error_{tag}_pct"] for tag in COMPARED])
    return figures


def characterised(base, root, tag):
    # the OTAs on the drawn blocks at one setting, fitted into the model
    path = folder(base, f"char_{tag}")
    write(path, "setting.spice", setting_lines(tag))
    simulate(path, "model/char.sp", root)
    return characterise(path, SETTINGS[tag][2])


# ----------------------------------------------------------------------------
# Band filter
# ----------------------------------------------------------------------------

def band4(base, root):
    # two model sections in cascade against the transistor band4
    figures = {}
    for tag in COMPARED:
        parameters = characterised(base, root, tag)

        model_path = folder(base, f"band4_model_{tag}")
        write(model_path, "parameters.spice", model_lines(tag, parameters))
        simulate(model_path, "model/band4.sp", root)
        model = band.response(model_path)

        path = folder(base, f"band4_transistor_{tag}")
        write(path, "setting.spice", setting_lines(tag))
        simulate(path, "model/band4_transistor.sp", root)
        transistor = band.response(path)

        figures[f"centre_{tag}_hz"] = model["centre_hz"]
        figures[f"centre_transistor_{tag}_hz"] = transistor["centre_hz"]
        figures[f"peak_{tag}"] = model["peak_gain"]
        figures[f"peak_transistor_{tag}"] = transistor["peak_gain"]
        figures[f"centre_error_{tag}_pct"] = 100 * (model["centre_hz"] / transistor["centre_hz"] - 1)
        figures[f"peak_error_{tag}_pct"] = 100 * (model["peak_gain"] / transistor["peak_gain"] - 1)
    figures["centre_error_pct"] = fit.largest([figures[f"centre_error_{tag}_pct"] for tag in COMPARED])
    figures["peak_error_pct"] = fit.largest([figures[f"peak_error_{tag}_pct"] for tag in COMPARED])
    return figures


def main(arguments):
    parser = data.parser()
    parser.add_argument("--band4", action="store_true")
    options = parser.parse_args(arguments)
    base = command_base(options.file)
    root = os.getcwd()
    if options.band4:
        return band4(base, root)
    figures = {}
    model, transistor = {}, {}

    for tag in SETTINGS:
        parameters = characterised(base, root, tag)

        # model section
        model_path = folder(base, f"model_{tag}")
        write(model_path, "parameters.spice", model_lines(tag, parameters))
        simulate(model_path, "model/section.sp", root)
        model[tag] = response(model_path)
        model[tag]["noise"] = output_noise(model_path)

        figures[f"c_node_{tag}_pf"] = parameters["c_node"] * 1e12
        for name, short in (("integrator", "f"), ("q_amplifier", "q")):
            fitted = parameters[name]
            figures[f"imax_{short}_{tag}_na"] = fitted["imax"] * 1e9
            figures[f"vl_{short}_{tag}_mv"] = fitted["vl"] * 1e3
            figures[f"gm_{short}_{tag}_ns"] = fitted["imax"] / fitted["vl"] * 1e9
            figures[f"gm_ac_{short}_{tag}_ns"] = fitted["gm"] * 1e9
            figures[f"lag_{short}_{tag}_deg"] = fitted["lag"]
            figures[f"fpole_{short}_{tag}_khz"] = fitted["fpole"] * 1e-3
            figures[f"go_{short}_{tag}_ps"] = fitted["go"] * 1e12
            figures[f"vos_{short}_{tag}_mv"] = fitted["vos"] * 1e3
            for part in ("c_inp", "c_inn", "cin", "cdiff", "cout"):
                figures[f"{part}_{short}_{tag}_ff"] = fitted[part] * 1e15
            figures[f"vnoise_{short}_{tag}_nv"] = fitted["white"] * 1e9
            figures[f"fknee_{short}_{tag}_hz"] = fitted["knee"]
            figures[f"tanh_error_{short}_{tag}_pct"] = fitted["fit_error"] * 100
        figures[f"f0_{tag}_hz"] = model[tag]["f0_hz"]
        figures[f"q_{tag}"] = model[tag]["q"]
        figures[f"noise_{tag}_uvrms"] = model[tag]["noise"] * 1e6

        # transistor section
        if tag in COMPARED:
            path = folder(base, f"transistor_{tag}")
            write(path, "setting.spice", setting_lines(tag))
            simulate(path, "model/transistor.sp", root)
            transistor[tag] = response(path)
            figures[f"f0_transistor_{tag}_hz"] = transistor[tag]["f0_hz"]
            figures[f"q_transistor_{tag}"] = transistor[tag]["q"]

        # amplitude sweep
        if tag == SWEPT:
            simulate(model_path, "model/thd.sp", root)
            amplitudes, levels = thd_sweep(model_path, "model/thd.sp", root)
            with open(os.path.join(base, "thd_curve.dat"), "w") as handle:
                handle.write("amplitude_mv thd_dbc\n")
                for amplitude, level in zip(amplitudes, levels):
                    handle.write(f"{amplitude * 1e3:.4f} {level:.3f}\n")
            limit = fit.level_crossing(amplitudes, levels, THD_LEVEL)
            figures["thd_limit_mv"] = limit * 1e3
            figures["dr_db"] = 20 * np.log10(limit / np.sqrt(2) / model[tag]["noise"])

    figures.update(errors(model, transistor))
    return figures


if __name__ == "__main__":
    data.run(main)
