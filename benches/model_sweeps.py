#!/usr/bin/env python3
"""Long records on the ota model at one corner: drift, THD against amplitude, stop-band, counts.

Usage: model_sweeps.py drift|thd|stopband. Each writes its table as CSV in the run's folder."""
import csv
import os
import sys

import numpy as np

sys.path[:0] = [os.path.dirname(os.path.dirname(os.path.abspath(__file__))), os.path.dirname(os.path.abspath(__file__))]

import bench
import model
import trim as transistor
from kaupass import measure, tester

TEMPS = sorted(set(range(-40, 130, 5)) | {27})  # 5 C steps and the trim temperature
CODES = list(tester.CODES)
AMPLITUDES_MVPP = [50, 100, 150, 200, 250, 300, 350, 400]  # differential, at node B
TONE_HZ = 10e3
THD_RATE = 1e6  # the ADC's samples
THD_SETTLE = 50e-6
STOP_BAND = (500e3, 2.5e6)
STOP_TEMPS = (-40, 27, 125)


def write_csv(corner, name, header, rows):
    path = os.path.join(corner.folder, name + ".csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    return path


def trimmed(corner, fit):
    """The model's own trim at 27 C."""
    return tester.trim(lambda code: model.model_count(corner, fit, code, "trim_count"), offset=transistor.OFFSET)


# F3DB AT EVERY CODE AND TEMPERATURE
def drift(corner):
    fits = model.characterise(corner, "ota_fit_temps", TEMPS)
    by_temp = {fit["temp"]: fit for fit in fits}
    result = trimmed(corner, by_temp[bench.TRIM_TEMP])

    rows = []
    for fit in fits:
        responses = model.model_responses(corner, fit, CODES, "drift_ac")
        for code in CODES:
            freq, response = responses[code]
            rows.append((fit["temp"], code, "%.4f" % (measure.f3db(freq, response) / 1e3)))
    write_csv(corner, "drift", ("temp_c", "code", "f3db_khz"), rows)
    write_csv(corner, "fits", ["temp_c"] + list(model.PARAMETERS),
              [[fit["temp"]] + ["%.6g" % fit[key] for key in model.PARAMETERS] for fit in fits])

    # Counts at every code at 27 C, as the tester would read them
    fit = by_temp[bench.TRIM_TEMP]
    counts = [(code, model.model_count(corner, fit, code, "code_count")) for code in CODES]
    write_csv(corner, "counts", ("code", "count"), counts)

    at_code = [float(f3db) for temp, code, f3db in rows if code == result.code]
    bench.report({
        "code": result.code,
        "f3db_27_khz": at_code[TEMPS.index(27)],
        "f3db_min_khz": min(at_code),
        "f3db_max_khz": max(at_code),
        "count_0": counts[0][1],
        "count_31": counts[-1][1],
    })


# THD AGAINST OUTPUT AMPLITUDE AT EVERY CODE
def thd_at(corner, fit, code, amplitudes):
    """THD of the model filter's node B at each amplitude, 10 kHz through 10 kohm, from samples
    at 1 MS/s over one period after the tone has settled."""
    vdd = corner.vdd
    name = "thd_%d" % code
    analyses = []
    for index, amplitude in enumerate(amplitudes):
        # the passband gain is about 1, so the source's amplitude is the output's
        peak = amplitude / 2e3
        analyses += [
            "alter @Vtone[sin] = [ 0 %g %g ]" % (peak, TONE_HZ),
            "tran 20n %g 0 20n" % (THD_SETTLE + 1 / TONE_HZ),
            "wrdata %s_%d.txt v(outp) - v(outn)" % (name, index),
        ]
    lines = [
        ".options reltol=1e-5",
        "Vtone tone 0 dc 0 sin(0 0.01 %g)" % TONE_HZ,
        "Bsp srcp 0 v = %g + v(tone) / 2" % (vdd / 2),
        "Bsn srcn 0 v = %g - v(tone) / 2" % (vdd / 2),
    ] + model.control(analyses)
    bench.run(corner, model.model_deck(corner, name, fit, code, lines))

    results = []
    for index, _ in enumerate(amplitudes):
        wave = np.loadtxt(os.path.join(corner.folder, "%s_%d.txt" % (name, index)))
        moments = THD_SETTLE + np.arange(int(THD_RATE / TONE_HZ)) / THD_RATE
        samples = np.interp(moments, wave[:, 0], wave[:, 1])
        results.append((1e3 * np.ptp(samples), measure.thd(samples, THD_RATE, TONE_HZ)))
    return results


def thd(corner):
    fit = model.characterise(corner)[0]
    rows = []
    for code in CODES:
        for amplitude, (output_mvpp, value) in zip(AMPLITUDES_MVPP, thd_at(corner, fit, code, AMPLITUDES_MVPP)):
            rows.append((code, amplitude, "%.2f" % output_mvpp, "%.2f" % value))
    write_csv(corner, "thd", ("code", "amplitude_mvpp", "output_mvpp", "thd_dbc"), rows)
    worst = {amplitude: max(float(row[3]) for row in rows if row[1] == amplitude) for amplitude in AMPLITUDES_MVPP}
    bench.report(dict(("thd_worst_%d_dbc" % amplitude, value) for amplitude, value in worst.items()))


# STOP-BAND AT THE TRIMMED CODE
def stopband(corner):
    fits = model.characterise(corner, "ota_fit_stop", STOP_TEMPS)
    code = trimmed(corner, fits[STOP_TEMPS.index(bench.TRIM_TEMP)]).code
    rows, figures = [], {"code": code}
    for fit in fits:
        freq, response = model.model_responses(corner, fit, [code], "stop_ac_%d" % fit["temp"], stop=3e6)[code]
        reference = abs(np.interp(1e3, freq, np.abs(response)))
        inside = (freq >= STOP_BAND[0]) & (freq <= STOP_BAND[1])
        attenuation = -20 * np.log10(np.abs(response[inside]) / reference)
        rows += [(fit["temp"], "%.1f" % f, "%.2f" % a) for f, a in zip(freq[inside], attenuation)]
        figures["atten_min_%s_db" % str(fit["temp"]).replace("-", "m")] = float(attenuation.min())
    write_csv(corner, "stopband", ("temp_c", "freq_hz", "attenuation_db"), rows)
    bench.report(figures)


SWEEPS = {"drift": drift, "thd": thd, "stopband": stopband}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in SWEEPS:
        print("usage: model_sweeps.py %s" % "|".join(SWEEPS), file=sys.stderr)
        sys.exit(2)
    bench.run_bench(lambda: SWEEPS[sys.argv[1]](bench.Corner()), "model_" + sys.argv[1])
