"""Writes benches/proof.sp, the whole-macro proof bench."""

from pathlib import Path

from benches.stimulus import (BITS, EDGE, PERIOD, WORDS, Stimulus, bit, checkerboard, inverse, loads, macro_instance,
                              latch_ics, pattern_high_ics, seconds)

T_WS = 4e-9
SLEEP_TIME = 1e-6
SAMPLE_AFTER = 9e-9
READY_AFTER = 3e-9
RUN2_WORD = 6
WAKE_FIRST_WORD = 1

SETTLE_VVSS = 0.05
SETTLE_RBL = 0.02
SETTLE_WBL = 0.05
DRIFT_VVSS = 0.01
FOOTER_OFF = 0.05
WBL_DROOP = 0.15
WWL_LOW = 0.1
WWL_LEAD = 100e-12
PRECHARGE_ON = 0.35


class Checks:
    def __init__(self):
        self.lines = []
        self.count = 0

    def name(self, stem):
        self.count += 1
        return f"{stem}{self.count}"

    def sample(self, node, time, expected, counter):
        name = self.name("s")
        compare = "lt" if expected else "gt"
        self.lines.append(f"meas tran {name} find v({node}) at={seconds(time)}")
        self.lines.append(f"let {counter} = {counter} + ({name} {compare} half)")

    def word(self, time, value):
        for column in range(BITS):
            self.sample(f"q_{column}", time, bit(value, column), "errors_bits")

    def ready(self, time, expected):
        self.sample("ready", time, expected, "errors_ready")

    def limit(self, node, time, low=None, high=None, counter="errors_order"):
        name = self.name("l")
        self.lines.append(f"meas tran {name} find v({node}) at={seconds(time)}")
        if low is not None:
            self.lines.append(f"let {counter} = {counter} + ({name} lt {low})")
        if high is not None:
            self.lines.append(f"let {counter} = {counter} + ({name} gt {high})")

    def write_order(self, rise, row):
        """O1: the selected WWL is below 0.1 V 100 ps before WPRE_N turns on."""
        on = self.name("on")
        level = self.name("wl")
        self.lines.append(f"meas tran {on} when v(xdut.wpre_n)=precharge_on fall=1 "
                          f"from={seconds(rise + 3e-9)} to={seconds(rise + PERIOD + 1e-9)}")
        self.lines.append(f"let {on}_early = {on} - {WWL_LEAD}")
        self.lines.append(f"meas tran {level} find v(xdut.wwl_{row}) at=$&{on}_early")
        self.lines.append(f"let errors_order = errors_order + ({level} gt {WWL_LOW})")


def settle_time(name, window, expected):
    """Last time in the window at which any Q bit was on the wrong side of VDD/2."""
    lines = [f"let {name} = 0"]
    start, stop = window
    lines.append(f"let inside = (time ge {start}) * (time le {stop})")
    for column in range(BITS):
        wrong = "lt" if bit(expected, column) else "gt"
        lines.append(f"let late = vecmax(time * inside * (v(q_{column}) {wrong} half))")
        lines.append(f"if late gt {name}")
        lines.append(f"  let {name} = late")
        lines.append("end")
    return lines


def build():
    stimulus = Stimulus(start={"SLEEP": 1, "RST_N": 0})
    checks = Checks()
    stimulus.set("RST_N", 1, 5e-9)
    stimulus.idle(20e-9)
    checks.ready(10e-9, 0)

    # run 2: from the sleeping macro's DC solution, release t_WS before the capturing edge
    release2 = stimulus.time + PERIOD / 2 - T_WS
    stimulus.set("SLEEP", 0, release2)
    rise = stimulus.cycle(read=True, address=RUN2_WORD)
    run2 = (release2, rise)
    checks.limit("xdut.vvss", release2, low="vvss_dc-" + str(DRIFT_VVSS), high="vvss_dc+" + str(DRIFT_VVSS),
                 counter="errors_wake")
    checks.word(rise + SAMPLE_AFTER, inverse(RUN2_WORD))
    checks.ready(rise + READY_AFTER, 1)

    # run 1: walking one, checkerboard, inverse
    writes = []
    for word in range(WORDS):
        writes.append((stimulus.cycle(write=True, address=word, data=1 << word), word))
    for word in range(WORDS):
        rise = stimulus.cycle(read=True, address=word)
        checks.word(rise + SAMPLE_AFTER, 1 << word)
        checks.ready(rise + READY_AFTER, 1)
    for word in range(WORDS):
        writes.append((stimulus.cycle(write=True, address=word, data=checkerboard(word)), word))
    for word in range(WORDS):
        rise = stimulus.cycle(read=True, address=word)
        checks.word(rise + SAMPLE_AFTER, checkerboard(word))
        checks.ready(rise + READY_AFTER, 1)
    for word in range(WORDS):
        writes.append((stimulus.cycle(write=True, address=word, data=inverse(word))
                       , word))
    for rise, word in writes:
        checks.ready(rise + READY_AFTER, 1)
        checks.write_order(rise, word)
    write_span = (writes[0][0], writes[-1][0] + PERIOD)

    # sleep entry, then the clock stops low
    rise = stimulus.cycle(sleep=True)
    checks.ready(rise + READY_AFTER, 0)
    asleep = stimulus.time
    stimulus.idle(SLEEP_TIME)
    checks.ready(asleep + SLEEP_TIME / 2, 0)
    checks.limit("xdut.footer_on", asleep + SLEEP_TIME / 2, high=FOOTER_OFF, counter="errors_sleep")
    sleep_end = stimulus.time

    # wake at a falling edge, read back, first word unlike the last Q
    release1 = stimulus.time
    stimulus.set("SLEEP", 0, release1)
    order = [(WAKE_FIRST_WORD + index) % WORDS for index in range(WORDS)]
    first_rise = None
    for word in order:
        rise = stimulus.cycle(read=True, address=word)
        first_rise = first_rise or rise
        checks.word(rise + SAMPLE_AFTER, inverse(word))
        checks.ready(rise + READY_AFTER, 1)
    run1 = (release1, first_rise)

    # the last word is sampled after its cycle ends
    stimulus.idle(PERIOD)
    stop = stimulus.time

    return stimulus, checks, run1, run2, write_span, sleep_end, stop


def deck():
    stimulus, checks, run1, run2, write_span, sleep_end, stop = build()
    saves = ["v(vdd)", "v(ready)", "v(sleep)", "v(clk)", "v(xdut.vvss)", "v(xdut.wpre_n)", "v(xdut.wen)",
             "v(xdut.footer_on)", "v(xdut.wake_done)"]
    saves += [f"v(q_{column})" for column in range(BITS)]
    saves += [f"v(xdut.wwl_{row})" for row in range(WORDS)]
    for column in range(BITS):
        saves += [f"v(xdut.rbl_{column})", f"v(xdut.wbl_{column})", f"v(xdut.wblb_{column})"]

    lines = [
        "smidge8t proof: walking one, checkerboard, inverse, sleep and two wake runs",
        "* Generated by benches/make_proof.py, do not edit",
        ".include blocks/smidge8t.spice",
        "",
        loads(),
        "",
        macro_instance(),
        "",
        stimulus.sources(),
        "",
        "* inverse pattern held by the sleeping macro at DC",
        pattern_high_ics(inverse),
        latch_ics(inverse(RUN2_WORD) ^ 0xFFFF),
        "",
        "* a 1 ns step cap keeps the stopped-clock microsecond cheap; the edges set their own steps",
        f".tran 20p {seconds(stop)} 0 1n",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        "run",
        "let half = v(vdd)[0] / 2",
        f"let precharge_on = v(vdd)[0] - {PRECHARGE_ON}",
        "let vvss_dc = v(xdut.vvss)[0]",
        "let errors_bits = 0",
        "let errors_ready = 0",
        "let errors_order = 0",
        "let errors_wake = 0",
        "let errors_sleep = 0",
        "",
        "* wake readiness when WAKE_DONE rises in run 2",
        f"meas tran wake_done_at when v(xdut.wake_done)=half rise=1 from={seconds(run2[0])}",
        "meas tran vvss_at_wake find v(xdut.vvss) at=$&wake_done_at",
        f"let errors_wake = errors_wake + (vvss_at_wake gt {SETTLE_VVSS})",
    ]
    for column in range(BITS):
        lines += [
            f"meas tran rbl{column}_at_wake find v(xdut.rbl_{column}) at=$&wake_done_at",
            f"meas tran wbl{column}_at_wake find v(xdut.wbl_{column}) at=$&wake_done_at",
            f"meas tran wblb{column}_at_wake find v(xdut.wblb_{column}) at=$&wake_done_at",
            f"let errors_wake = errors_wake + (rbl{column}_at_wake lt v(vdd)[0] - {SETTLE_RBL})"
            f" + (wbl{column}_at_wake lt v(vdd)[0] - {SETTLE_WBL}) + (wblb{column}_at_wake lt v(vdd)[0] - {SETTLE_WBL})",
        ]
    lines += ["", "* undriven write bitline while WEN is high"]
    lines.append(f"let writing = (v(xdut.wen) gt half) * (time ge {write_span[0]}) * (time le {write_span[1]})")
    for column in range(BITS):
        lines.append(f"let undriven = (v(xdut.wbl_{column}) + v(xdut.wblb_{column})"
                     f" + abs(v(xdut.wbl_{column}) - v(xdut.wblb_{column}))) / 2")
        lines.append("let droop = vecmin(undriven + (1 - writing) * 10)")
        lines.append(f"let errors_order = errors_order + (droop lt v(vdd)[0] - {WBL_DROOP})")
    lines += ["", "* pattern, READY and ordering samples"]
    lines += checks.lines
    lines += ["", "* wake to read, both runs"]
    lines += settle_time("settled1", (run1[0], run1[1] + SAMPLE_AFTER), inverse(WAKE_FIRST_WORD))
    lines += settle_time("settled2", (run2[0], run2[1] + SAMPLE_AFTER), inverse(RUN2_WORD))
    lines += [
        f"let wake_run1_ns = (settled1 - {run1[0]}) * 1e9",
        f"let wake_run2_ns = (settled2 - {run2[0]}) * 1e9",
        "* worst permitted release: just too late for t_WS, so served one period later",
        f"let worst1 = wake_run1_ns + {(PERIOD + T_WS - (run1[1] - run1[0])) * 1e9:.4f}",
        f"let worst2 = wake_run2_ns + {(PERIOD + T_WS - (run2[1] - run2[0])) * 1e9:.4f}",
        "let wake_read_ns = worst1",
        "if worst2 gt worst1",
        "  let wake_read_ns = worst2",
        "end",
        f"meas tran vvss_sleep find v(xdut.vvss) at={seconds(sleep_end)}",
        "let vvss_sleep_mv = vvss_sleep * 1000",
        "let vvss_dc_mv = vvss_dc * 1000",
        "let errors = errors_bits + errors_ready + errors_order + errors_wake + errors_sleep",
        'echo "errors = $&errors"',
        'echo "errors_bits = $&errors_bits"',
        'echo "errors_ready = $&errors_ready"',
        'echo "errors_order = $&errors_order"',
        'echo "errors_wake = $&errors_wake"',
        'echo "errors_sleep = $&errors_sleep"',
        'echo "wake_run1_ns = $&wake_run1_ns"',
        'echo "wake_run2_ns = $&wake_run2_ns"',
        'echo "wake_read_ns = $&wake_read_ns"',
        'echo "vvss_dc_mv = $&vvss_dc_mv"',
        'echo "vvss_sleep_mv = $&vvss_sleep_mv"',
        "",
        "* run length, for the CI time estimate",
        "rusage tranpoints traniter cputime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"




# wake: one release of SLEEP, its lead before the first edge set by the parameter lead

WAKE_FIRST = 3
WAKE_SECOND = 12
WAKE_WORDS = {WAKE_FIRST: 0x0F0F, WAKE_SECOND: 0xF0F0}
WAKE_LATCH = 0x3333


def wake_pattern(word):
    """The inverse pattern, with two words that differ from each other and from the latch."""
    return WAKE_WORDS.get(word, inverse(word))


def wake_deck():
    stimulus = Stimulus(start={"SLEEP": 1, "RST_N": 0})
    stimulus.set("RST_N", 1, 5e-9)
    stimulus.idle(20e-9)
    first = stimulus.cycle(read=True, address=WAKE_FIRST)
    second = stimulus.cycle(read=True, address=WAKE_SECOND)
    stimulus.idle(PERIOD)
    stop = stimulus.time
    latch = WAKE_LATCH

    sources = stimulus.sources().splitlines()
    sources = [line for line in sources if not line.startswith("VSLEEP ")]
    sources.append(".param lead=4n")
    sources.append(f"VSLEEP SLEEP_SRC 0 PWL(0 {{vdd}} {{{first * 1e9:.4f}n-lead}} {{vdd}} "
                   f"{{{first * 1e9:.4f}n-lead+{EDGE * 1e9:g}n}} 0)")

    checks = [
        "let half = v(vdd)[0] / 2",
        "let errors = 0",
        "* the lead counts from the start of the source's edge, as t_WS does in the proof",
        "meas tran released when v(sleep_src)=half fall=1",
        f"let released = released - {EDGE / 2}",
        f"let lead_ns = ({first} - released) * 1e9",
        f"meas tran ready_first find v(ready) at={seconds(first + READY_AFTER)}",
        f"meas tran ready_second find v(ready) at={seconds(second + READY_AFTER)}",
        "let served_edge = 2 - (ready_first gt half)",
        "* a release at least t_WS before the first edge must be served there",
        f"let errors = errors + ((lead_ns ge {T_WS * 1e9:g}) * (served_edge ne 1))",
        "let errors = errors + (ready_second lt half)",
    ]
    for column in range(BITS):
        served = bit(wake_pattern(WAKE_FIRST), column)
        held = bit(latch, column)
        checks += [
            f"meas tran qa{column} find v(q_{column}) at={seconds(first + SAMPLE_AFTER)}",
            f"meas tran qb{column} find v(q_{column}) at={seconds(second + SAMPLE_AFTER)}",
            "* an access that is not served leaves Q as it was",
            f"let expected = (served_edge eq 1) * {served} + (served_edge eq 2) * {held}",
            f"let errors = errors + ((qa{column} gt half) ne expected)",
            f"let errors = errors + ((qb{column} gt half) ne {bit(wake_pattern(WAKE_SECOND), column)})",
        ]
    checks += settle_time("settled_first", (first, first + SAMPLE_AFTER), wake_pattern(WAKE_FIRST))
    checks += settle_time("settled_second", (second, second + SAMPLE_AFTER), wake_pattern(WAKE_SECOND))
    checks += [
        "let settled = settled_first",
        "if served_edge eq 2",
        "  let settled = settled_second",
        "end",
        "let wake_read_ns = (settled - released) * 1e9",
        'echo "errors = $&errors"',
        'echo "lead_ns = $&lead_ns"',
        'echo "served_edge = $&served_edge"',
        'echo "wake_read_ns = $&wake_read_ns"',
    ]

    saves = ["v(vdd)", "v(ready)", "v(sleep_src)", "v(clk)"] + [f"v(q_{column})" for column in range(BITS)]
    lines = [
        "smidge8t wake: SLEEP released lead before the first edge, then two reads",
        "* Generated by benches/make_proof.py, do not edit",
        ".include blocks/smidge8t.spice",
        "",
        loads(),
        "",
        macro_instance(),
        "",
        "\n".join(sources),
        "",
        "* the pattern held by the sleeping macro at DC, latches unlike either word read",
        pattern_high_ics(wake_pattern),
        latch_ics(latch),
        "",
        f".tran 20p {seconds(stop)} 0 200p",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        "run",
        *checks,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path("benches/proof.sp").write_text(deck())
    Path("benches/wake.sp").write_text(wake_deck())
