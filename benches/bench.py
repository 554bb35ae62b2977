"""Deck writing and ngspice runs shared by the command benches."""
import os
import re
import subprocess
import sys

import numpy as np

from kaupass import frame, spicelog

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLOCK_HZ = 16e6
EDGE = 2e-9
SOURCE_OHMS = 10e3
RAMP = 10e-6
RESET_RELEASE = 12e-6
CLOCK_START = 12e-6
KICK_VOLTS = 10e-3  # differential, at the source
KICK_TIME = 5e-6
TM_TO_KICK = 10e-6
POWER_UP = 80e-6  # the tail bias is within 0.07 mV of its final value 60 us after a fast supply ramp
RESET_RELEASE_SETTLED = 1e-6  # from the operating point the counter needs only its reset pulse
SETTLED = RESET_RELEASE_SETTLED + 1e-6  # first free moment of a run that starts from its operating point
CLOCK_LEAD = 2e-6  # clock running before start and after the window
MAX_STEP = 20e-9  # under half a clock period, so every half period of the smooth clock has a time point


class BenchError(RuntimeError):
    pass


class Corner:
    def __init__(self):
        try:
            self.folder = os.environ["SIGNOFF_DIR"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise BenchError("bench needs the signoff environment: %s" % error) from error
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.seed = os.environ.get("SIGNOFF_SEED", "")


class Wave:
    """Piecewise-linear source with real edges."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    def set(self, moment, level, edge=EDGE):
        last_time, last_level = self.points[-1]
        if moment < last_time:
            raise BenchError("wave steps back in time at %g s" % moment)
        if moment > last_time:
            self.points.append((moment, last_level))
        self.points.append((moment + edge, level))
        return self

    def ramp(self, moment, level, duration):
        return self.set(moment, level, duration)

    def spice(self):
        return "pwl(%s)" % " ".join("%.12g %.12g" % point for point in self.points)


def rail(level, power_up):
    """A level that ramps up with the supply, or stands from the operating point."""
    return Wave().ramp(0, level, RAMP) if power_up else Wave(level)


def clock_fall(moment):
    """First falling clock edge at or after a moment."""
    period = 1 / CLOCK_HZ
    cycles = np.ceil((moment - CLOCK_START - period / 2) / period)
    return CLOCK_START + period / 2 + max(cycles, 0) * period


class Stimulus:
    """Tester sequence: supply, reset, code, one test-mode count, input signal.

    With power_up the supply, code and references ramp up from 0 and the first count waits
    POWER_UP; without it the run starts from the operating point at full supply."""

    def __init__(self, vdd, code, power_up=True, reference=False):
        self.vdd = vdd
        self.power_up = power_up
        self.reference = reference
        self.supply = rail(vdd, power_up)
        self.reset = Wave().set(RESET_RELEASE if power_up else RESET_RELEASE_SETTLED, vdd)
        self.tm = Wave()
        self.start = Wave()
        self.kick = Wave()
        self.bits = [rail(vdd * ((code >> bit) & 1), power_up) for bit in range(5)]
        self.clocked = []
        self.free = POWER_UP if power_up else SETTLED

    def count(self, window):
        """One count at the stimulus's code: tm high, kick, start at the kick's end, frame, tm low."""
        moment = self.free
        self.tm.set(moment, self.vdd)
        kick = moment + TM_TO_KICK
        self.kick.set(kick, KICK_VOLTS).set(kick + KICK_TIME, 0.0)
        start = clock_fall(kick + KICK_TIME)
        self.start.set(start, self.vdd)
        end = start + window
        self.start.set(end, 0.0)
        self.tm.set(end + 1e-6, 0.0)
        self.clocked.append((start - CLOCK_LEAD, end + CLOCK_LEAD))
        self.free = end + 2e-6
        return start, end

    def clock(self):
        """Tester clock at 16 MHz on the clk pin, gated around each count. The gate opens in the
        low half of a clock period, and the tester stops the clock once it has read the frame: a
        flop set by the fall of done holds it off until the next window opens. It may close inside
        a high half and leave a short last pulse; the counter is idle by then.

        The bench drives a smooth wave with edges of about 2 ns (10 to 90%) from a behavioural
        source, which puts no breakpoint in the step, so the run steps at most MAX_STEP. A
        reference run drives the clock from a digital oscillator through a dac_bridge with 2 ns
        ramps, whose edges are breakpoints, and steps at most 2 ns inside every window."""
        period = 1 / CLOCK_HZ
        gate = Wave()
        for begin, end in self.clocked:
            first = max(int(np.ceil((begin - CLOCK_START) / period)), 0)
            last = int(np.floor((end - CLOCK_START) / period))
            gate.set(CLOCK_START + (first - 0.25) * period, 1.0)
            gate.set(CLOCK_START + (last + 0.75) * period, 0.0)
        lines = [
            "Vclkgate clkgate 0 %s" % gate.spice(),
            "aclkgate [clkgate] [clkopen] kaupass_tester_gate",
            "aclkshut clkopen clkshut kaupass_tester_not",
            "aclkdone [done] [frame] kaupass_tester_read",
            "aclkframe frame frame_n kaupass_tester_not",
            "aclkone clkone kaupass_tester_one",
            "aclkread clkone frame_n null clkshut read read_n kaupass_tester_flop",
            ".model kaupass_tester_gate adc_bridge in_low=0.5 in_high=0.5",
            ".model kaupass_tester_read adc_bridge in_low=%g in_high=%g" % (self.vdd / 2, self.vdd / 2),
            ".model kaupass_tester_not d_inverter rise_delay=1e-10 fall_delay=1e-10",
            ".model kaupass_tester_one d_pullup",
            ".model kaupass_tester_flop d_dff clk_delay=1e-10 reset_delay=1e-10",
            ".model kaupass_tester_and d_and rise_delay=1e-10 fall_delay=1e-10",

            # the run stops 0.5 us after the frame has been read
            "aclkstop [read] [readv] kaupass_tester_stop",
            ".model kaupass_tester_stop dac_bridge out_low=0 out_high=1 out_undef=0 input_load=1f "
            "t_rise=5e-7 t_fall=5e-7",
        ]
        if not self.reference:
            # tanh(11 sin) rises from 10 to 90% in 2 ns, through vdd/2 on CLOCK_START plus whole periods
            return lines + [
                "aclkrun [read_n] [clkrun] kaupass_tester_run",
                "Bclk clk 0 v = %g * v(clkgate) * v(clkrun) * 0.5 * (1 + tanh(11 * sin(%.12g * (time - %g))))"
                % (self.vdd, 2 * np.pi * CLOCK_HZ, CLOCK_START),
                ".model kaupass_tester_run dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f "
                "t_rise=%g t_fall=%g" % (EDGE, EDGE),
            ]
        return lines + [
            "Vclkctl clkctl 0 1",
            "aclkosc clkctl clkfree kaupass_tester_osc",
            "aclkand [clkfree clkopen read_n] clkd kaupass_tester_and",
            "aclkdrv [clkd] [clk] kaupass_tester_driver",
            # init_phase 180: the first rising edge comes one period after time 0, so every rising
            # edge falls on CLOCK_START plus a whole number of periods
            ".model kaupass_tester_osc d_osc cntl_array=[0 2] freq_array=[%g %g] duty_cycle=0.5 "
            "init_phase=180 rise_delay=1e-10 fall_delay=1e-10" % (CLOCK_HZ, CLOCK_HZ),
            ".model kaupass_tester_driver dac_bridge out_low=0 out_high=%g out_undef=%g input_load=1f "
            "t_rise=%g t_fall=%g" % (self.vdd, self.vdd / 2, EDGE, EDGE),

            # A 250 MHz ramp on a spare node, gated over the whole window, puts a breakpoint
            # every 2 ns there. Its edges sit 0.125 ns off the clock's 0.25 ns grid and its ramps
            # are 1.8 ns: two breakpoints a few femtoseconds apart stop ngspice with a time step
            # too small.
            "aclkfine clkctl finefree kaupass_tester_fine",
            "aclkfineand [finefree clkopen] fined kaupass_tester_and",
            "aclkfinedrv [fined] [fine] kaupass_tester_ramp",
            "Rfine fine 0 1meg",
            ".model kaupass_tester_fine d_osc cntl_array=[0 2] freq_array=[250e6 250e6] duty_cycle=0.5 "
            "init_phase=11.25 rise_delay=1e-10 fall_delay=1e-10",
            ".model kaupass_tester_ramp dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f "
            "t_rise=1.8e-9 t_fall=1.8e-9",
        ]

    def sources(self, signal="0"):
        """Bench sources; signal is a differential expression of time in volts."""
        vcm = self.vdd / 2
        lines = [
            "Vdd vdd 0 %s" % self.supply.spice(),
            "Vss vss 0 0",
        ] + self.clock() + [
            "Vrst rst_n 0 %s" % self.reset.spice(),
            "Vtm tm 0 %s" % self.tm.spice(),
            "Vstart start 0 %s" % self.start.spice(),
        ]
        for bit, wave in enumerate(self.bits):
            lines.append("Vcode%d code%d 0 %s" % (bit, bit, wave.spice()))

        # Source of the tester, 10 kohm each side, common mode vdd/2
        lines += [
            "Vcm srccm 0 %s" % rail(vcm, self.power_up).spice(),
            "Vkick kick 0 %s" % self.kick.spice(),
            "Bsp srcp 0 v = v(srccm) + (v(kick) + %s)/2" % signal,
            "Bsn srcn 0 v = v(srccm) - (v(kick) + %s)/2" % signal,
            "Rsp srcp inp %g" % SOURCE_OHMS,
            "Rsn srcn inn %g" % SOURCE_OHMS,
        ]
        return lines


def adc_load(vdd, track_only=True, period=1e-6, power_up=True, first_sample=0.0):
    """Sampling network on both outputs, tracking, or sampling at 1 MS/s from first_sample on.

    Before first_sample a sampling ADC is idle: its input switches are open and its capacitors
    float, as before an MCU starts its conversions.
    """
    vmid = "Vmid vmid 0 %s" % rail(vdd / 2, power_up).spice()
    if track_only:
        phases = ["Vphi phi 0 %s" % rail(vdd, power_up).spice(), "Vphib phib 0 0", "Vreset reset 0 0"]
    else:
        # 500 ns tracking, 10 ns gaps either side of the reset
        half = period / 2
        phases = [
            "Vphi phi 0 pulse(0 %g %g %g %g %g %g)" % (vdd, first_sample, EDGE, EDGE, half - EDGE, period),
            "Vphib phib 0 pulse(%g 0 %g %g %g %g %g)" % (vdd, first_sample, EDGE, EDGE, half - EDGE, period),
            "Vreset reset 0 pulse(0 %g %g %g %g %g %g)" % (vdd, first_sample + half + 10e-9, EDGE, EDGE,
                                                         half - 20e-9 - EDGE, period),
        ]
    return [vmid] + phases + [
        "xadcp outp topp phi phib reset vmid vdd vss adc_side",
        "xadcn outn topn phi phib reset vmid vdd vss adc_side",
    ]


# The counter's co-simulation runs once in an ngspice session. A deck with several analyses
# (op, ac, noise) restarts it for each, and one such deck in fifteen hung for good with every
# thread of ngspice waiting on a lock. Decks that never clock the counter hold its outputs at 0
# through a constant table instead; the counter drives only the sdo and done pins.
IDLE_COUNTER = ('.model kaupass_counter d_genlut (rise_delay=[1e-9 1e-9] fall_delay=[1e-9 1e-9] '
                'input_load=[1e-12 1e-12 1e-12 1e-12] table_values="%s")' % ("0" * 32))


def deck(corner, name, lines, temp=None, counter=True):
    """Deck around the whole IP; counter=False for decks that never clock the counter."""
    path = os.path.join(corner.folder, name + ".sp")
    body = [
        "* kaupass %s bench, %s" % (name, corner.name),
        ".include %s" % corner.header,
        ".include %s" % corner.netlist,
        ".include %s" % os.path.join(ROOT, "spice", "biquad.spice"),
        ".include %s" % os.path.join(ROOT, "spice", "kaupass.spice"),
        ".include %s" % os.path.join(ROOT, "benches", "adc_load.spice"),
        '.model kaupass_counter d_cosim simulation="ivlng" sim_args=["%s"]'
        % os.path.join(ROOT, "build", "logic", "osc_counter") if counter else IDLE_COUNTER,
    ]
    if temp is not None:
        body.append(".temp %g" % temp)
    body += ["xdut vdd vss inp inn outp outn code4 code3 code2 code1 code0 tm clk rst_n start sdo done kaupass",
             "Csdo sdo 0 1p", "Cdone done 0 1p"]
    body += lines + [".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(body))
    return path


def run(corner, path):
    log = path[:-3] + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=corner.folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(log) as handle:
        text = handle.read()
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed:
        raise BenchError("ngspice failed on %s: %s" % (os.path.basename(path), "; ".join(failed[:5]) or result.returncode))
    with open(path) as handle:
        deck_text = handle.read()
    try:
        spicelog.operating_point(deck_text, text)
    except spicelog.OperatingPointError as error:
        raise BenchError("%s: %s" % (os.path.basename(path), error)) from error
    return text


# SETTLED OPERATING POINT
# Every deck that starts from an operating point settles it by 100 us of transient at full supply,
# with no Newton iteration or stepping first: at ss, 1.62 V the drawn core defeated gmin and source
# stepping, and ngspice's own fallback stopped with the tail line's power-up boost still on.
SETTLE = "optran 0 0 0 100n 100u 0"
OP_VECTORS = {
    "cm_a": "(v(xdut.xcore.ap)+v(xdut.xcore.an))/2",
    "cm_b": "(v(xdut.nodep)+v(xdut.noden))/2",
    "bn": "v(xdut.bn)",
    "vcm": "v(xdut.vcm)",
}
OP_SAVES = "v(xdut.xcore.ap) v(xdut.xcore.an) v(xdut.nodep) v(xdut.noden) v(xdut.bn) v(xdut.vcm)"


def op_lines(name, first_point=False):
    """Control lines that write the node A and B common mode, bn and vcm to op_NAME.txt, after an op or
    from the first point of a transient."""
    lines = []
    for index, (key, vector) in enumerate(OP_VECTORS.items()):
        if first_point:
            vector = re.sub(r"(v\([^)]*\))", r"\1[0]", vector)
        lines += ["let op_%s = %s" % (key, vector),
                  'echo "%s = $&op_%s" %s op_%s.txt' % (key, key, ">" if index == 0 else ">>", name)]
    return lines


def settled(corner, name, reference=None):
    """The operating point a deck wrote, checked against vcm and against a reference deck's."""
    values = spicelog.read_operating_point(os.path.join(corner.folder, "op_%s.txt" % name))
    try:
        spicelog.check_settled(values, reference)
    except spicelog.OperatingPointError as error:
        raise BenchError("%s: %s" % (name, error)) from error
    return values


def table(corner, filename, names):
    """Columns of a wrdata file, by the names given to wrdata in order."""
    path = os.path.join(corner.folder, filename)
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError("cannot read %s: %s" % (filename, error)) from error
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise BenchError("%s has %s columns, expected %d" % (filename, data.shape, 2 * len(names)))
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def window_for(frequency, margin):
    """Count window long enough for ten ring edges at margin times the expected frequency."""
    return 10.5 / (margin * frequency)


def typical_frequency(code):
    return 92.7e3 * (30 + code) / 44


def counts(corner, name, codes, temp=27.0, windows=None, power_up=True, reference=False):
    """Counts at the codes given, one transient each, decoded from the frames. Returns the
    counts as (code, count, start, end) and the waveforms of each transient.

    Each transient starts from the operating point at its code, as after a long wait on the
    tester, and stops once the tester has read the frame. With power_up the first one ramps
    the supply instead. Without windows, each window allows a ring 30% slower than typical at
    its code. A reference run steps at most 2 ns inside the windows.
    """
    if windows is None:
        windows = [window_for(typical_frequency(code), 0.7) for code in codes]
    results, waves = [], []
    for index, (code, window) in enumerate(zip(codes, windows)):
        result, wave = _count(corner, "%s_%d" % (name, code), code, temp, window, power_up and index == 0, reference)
        results.append(result)
        waves.append(wave)
    return results, waves


def _count(corner, name, code, temp, window, power_up, reference):
    stimulus = Stimulus(corner.vdd, code, power_up, reference)
    start, end = stimulus.count(window)
    # XSPICE moves a code model's analog input by at most convabsstep (0.1 V) a Newton
    # iteration, so each clock edge through the input bridge took about nine iterations. The
    # bridges only compare with a threshold, so the limit is lifted. It changes the path of
    # Newton's method, not the point it converges to, so a reference run lifts it too.
    saves = "v(clk) v(sdo) v(done) v(tm) v(xdut.osc) v(readv) " + OP_SAVES
    lines = stimulus.sources() + adc_load(corner.vdd, power_up=power_up) + [
        ".save %s" % saves,
        ".options klu convabsstep=10",
        ".control",
        "set num_threads=1",
    ] + ([] if power_up else [SETTLE]) + [
        "stop when v(readv) > 0.99",
        "tran 20n %g 0 %g" % (stimulus.free, MAX_STEP),
        "rusage all",
        "wrdata %s.txt v(clk) v(sdo) v(done) v(xdut.nodep)-v(xdut.noden) v(tm) v(xdut.osc)" % name,
    ] + ([] if power_up else op_lines(name, first_point=True)) + draw_lines(name) + [
        ".endc",
    ]
    run(corner, deck(corner, name, lines, temp))
    wave = table(corner, name + ".txt", ["clk", "sdo", "done", "node", "tm", "osc"])
    wave["op"] = None if power_up else settled(corner, name)
    return (code, window_count(wave, start, end, code, corner.vdd), start, end), wave


def window_count(wave, start, end, code, vdd):
    """The count framed after one window, checked against the count of the ring's own edges."""
    inside = (wave["time"] >= start) & (wave["time"] <= end + 1e-6)
    value = frame.decode(wave["time"][inside], wave["clk"][inside], wave["sdo"][inside],
                         wave["done"][inside], vdd)

    # The ring's own edges give the count within one, so a lost or extra edge shows here.
    ring = frame.replay(wave["time"][inside], wave["clk"][inside], wave["osc"][inside], start, vdd)
    if abs(value - ring) > 1:
        raise BenchError("count %d at code %d in the window from %g s, but the osc and clk waveforms give %d"
                         % (value, code, start, ring))
    return value


# MISMATCH DRAW
DRAW_PROBE = "@c.xdut.xcmp.xccp.c1[capacitance]"  # a schematic cell, so its name never follows a layout


def draw_lines(name):
    """Prints one capacitor's mismatch draw, so every deck of a run can be compared."""
    return ["let draw = %s" % DRAW_PROBE, 'echo "draw %s = $&draw" >> draws.txt' % name]


def check_draws(corner):
    """Every deck of one run must see the same mismatch draw."""
    path = os.path.join(corner.folder, "draws.txt")
    try:
        with open(path) as handle:
            values = {line.split("=")[0].strip(): line.split("=")[1].strip() for line in handle if "=" in line}
    except OSError as error:
        raise BenchError("no mismatch draws recorded: %s" % error) from error
    if len(values) < 2 or len(set(values.values())) != 1:
        raise BenchError("mismatch draw differs between decks: %s" % values)
    return len(values)


# TRIM AT 27 C
TRIM_TEMP = 27.0


def trim(corner, offset, power_up=True):
    """Trim at 27 C. Returns the result and the check counts by code, each as (count, wave)."""
    from kaupass import tester

    fitted, _ = counts(corner, "count_fit", list(tester.FIT_CODES), temp=TRIM_TEMP, power_up=power_up)
    queued = [count for _, count, _, _ in fitted]
    checks = {}

    def count_at(code):
        if queued:
            return queued.pop(0)

        # The fit predicts the check count, so its window allows only a 10% miss.
        fit = tester.fit_readings([(code, count) for code, count, _, _ in fitted])
        window = window_for(fit.frequency(code), 0.9)
        checked, waves = counts(corner, "count_check", [code], temp=TRIM_TEMP, windows=[window], power_up=False)
        checks[code] = (checked[0], waves[0])
        return checked[0][1]

    return tester.trim(count_at, offset=offset), checks


# REPORT
def report(figures):
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


def run_bench(main, name):
    """Runs a bench's main and exits non-zero on any failed simulation or measurement."""
    try:
        main()
    except (BenchError, ValueError) as error:
        print("%s bench failed: %s" % (name, error), file=sys.stderr)
        sys.exit(1)
