#!/usr/bin/env python3
"""The tester's whole sequence in one transient from a supply ramp, against counts started from an
operating point."""
import os
import sys

import numpy as np

sys.path[:0] = [os.path.dirname(os.path.dirname(os.path.abspath(__file__))), os.path.dirname(os.path.abspath(__file__))]

import bench
from kaupass import measure, tester
from trim import OFFSET

CODE_WAIT = 100e-6  # replica bias after a code change with tm low
TONE_HZ = 10e3
TONE_VOLTS = 0.1  # differential peak at the source, 200 mVpp
TONE_SETTLE = CODE_WAIT
ADC_LEAD = 10e-6  # the ADC converts ten of its periods before the record
STAGES = len(tester.FIT_CODES) + 1


class Sequence(bench.Stimulus):
    """Counts at several codes in one transient from power-up, then the input tone."""

    def __init__(self, vdd, code):
        super().__init__(vdd, code, power_up=True)
        self.code = code
        self.windows = []
        self.tone_begin = None
        self.record = None

    def set_code(self, code):
        """New code with tm low, then the datasheet's wait. Only the bits that change get an edge."""
        moment = self.free
        for bit, wave in enumerate(self.bits):
            if (code >> bit) & 1 != (self.code >> bit) & 1:
                wave.set(moment, self.vdd * ((code >> bit) & 1))
        self.code = code
        self.free = moment + CODE_WAIT

    def count_at(self, code, window):
        # every count after the first waits with tm low, even where the code stays
        if self.windows:
            self.set_code(code)
        elif code != self.code:
            raise bench.BenchError("the first count is at code %d, set at power-up" % self.code)
        start, end = self.count(window)
        self.windows.append((code, start, end))

    def tone(self, code):
        """The tone starts as tm settles low; the record is one period after TONE_SETTLE."""
        self.tone_begin = self.free
        if code != self.code:
            self.set_code(code)
        record_begin = self.tone_begin + TONE_SETTLE
        self.record = (record_begin, record_begin + 1 / TONE_HZ)
        self.free = self.record[1] + 1e-6  # one ADC period more, so the record is never a step short

    def signal(self):
        return "(time > %.12g ? %g*sin(%.12g*(time-%.12g)) : 0)" % (
            self.tone_begin, TONE_VOLTS, 2 * np.pi * TONE_HZ, self.tone_begin)


# COUNTS FROM AN OPERATING POINT
def counts_from_operating_point(corner, stages):
    """Counts as the trim bench takes them, one transient each. Returns (code, count, window)
    in the order counted, and the trim's result once the check count has run."""
    if stages < STAGES:
        fitted, _ = bench.counts(corner, "count_fit", list(tester.FIT_CODES[:stages]), temp=corner.temp,
                                 power_up=False)
        return [(code, count, end - start) for code, count, start, end in fitted], None

    # bench.trim counts at TRIM_TEMP, which this bench sets to the run's temperature
    bench.TRIM_TEMP = corner.temp
    result, checks = bench.trim(corner, OFFSET, power_up=False)
    readings = []
    for code, count in result.readings[:len(tester.FIT_CODES)]:
        readings.append((code, count, bench.window_for(bench.typical_frequency(code), 0.7)))
    check_code, check_count = result.readings[-1]
    (_, _, start, end), _ = checks[check_code]
    readings.append((check_code, check_count, end - start))
    return readings, result


# WHOLE SEQUENCE
def sequence(corner, plan, tone_code):
    """One transient of the counts in plan, as (code, window), and the tone at tone_code."""
    stimulus = Sequence(corner.vdd, plan[0][0])
    for code, window in plan:
        stimulus.count_at(code, window)
    stimulus.tone(tone_code)

    lines = stimulus.sources(stimulus.signal()) + bench.adc_load(
        corner.vdd, track_only=False, first_sample=stimulus.record[0] - ADC_LEAD) + [
        ".save v(clk) v(sdo) v(done) v(xdut.osc) v(outp) v(outn) v(tm)",
        ".options klu convabsstep=10",
        ".control",
        "set num_threads=1",
        "tran 20n %.12g 0 %g" % (stimulus.free, bench.MAX_STEP),
        "rusage all",
        "wrdata sequence.txt v(clk) v(sdo) v(done) v(xdut.osc) v(outp)-v(outn) v(tm)",
    ] + bench.draw_lines("sequence") + [".endc"]
    bench.run(corner, bench.deck(corner, "sequence", lines, corner.temp))
    wave = bench.table(corner, "sequence.txt", ["clk", "sdo", "done", "osc", "out", "tm"])
    if wave["time"][-1] < stimulus.record[1]:
        raise bench.BenchError("the transient stopped at %g s, before the tone record ended" % wave["time"][-1])

    counted = [(code, bench.window_count(wave, start, end, code, corner.vdd))
               for code, start, end in stimulus.windows]

    # from a point before the record, so that the tone measure can interpolate its start
    inside = (wave["time"] >= stimulus.record[0] - bench.MAX_STEP) & (wave["time"] <= stimulus.record[1])
    amplitude = measure.tone(wave["time"][inside], wave["out"][inside], TONE_HZ, 1).amplitude
    return counted, amplitude


class OtherCode(Exception):
    def __init__(self, code):
        super().__init__(code)
        self.code = code


def own_trim(counted):
    """Stored code from the sequence's own counts. Raises OtherCode when the fit asks for a check
    code other than the one the sequence counted."""
    queued = list(counted)

    def count_at(code):
        expected, count = queued.pop(0)
        if code != expected:
            raise OtherCode(code)
        return count

    return tester.trim(count_at, offset=OFFSET)


def main():
    corner = bench.Corner()
    # signoff passes a parameter given by --at as a float (counts=1.0)
    given = os.environ.get("SIGNOFF_COUNTS") or str(STAGES)
    stages = int(float(given))
    if stages != float(given) or not 1 <= stages <= STAGES:
        raise bench.BenchError("counts = %s, the sequence has 1 to %d counts" % (given, STAGES))

    readings, result = counts_from_operating_point(corner, stages)
    tone_code = result.code if result else readings[-1][0]
    counted, amplitude = sequence(corner, [(code, window) for code, _, window in readings], tone_code)

    names = ["6", "25", "check"][:stages]
    figures = {"temp_c": corner.temp}
    for name, (code, count, _), (_, own) in zip(names, readings, counted):
        figures["op_count_" + name] = count
        figures["seq_count_" + name] = own
        figures["count_diff_" + name] = own - count
    if result:
        figures["check_code"] = readings[-1][0]
        figures["code"] = result.code
        try:
            own_result = own_trim(counted)
            figures["seq_check_code"] = own_result.readings[-1][0]
            figures["seq_code"] = own_result.code
            figures["same_code"] = int(own_result.code == result.code)
        except OtherCode as other:
            figures["seq_check_code"] = other.code
            figures["same_code"] = 0
    figures["tone_code"] = tone_code
    figures["tone_out_mv"] = 1e3 * amplitude
    figures["tone_gain_db"] = 20 * np.log10(amplitude / TONE_VOLTS)
    figures["decks_same_draw"] = bench.check_draws(corner)
    bench.report(figures)


if __name__ == "__main__":
    bench.run_bench(main, "sequence")
