"""Figures of the divider bench, from its wrdata files."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from edges import crossings  # noqa: E402
from waveforms import read_wrdata  # noqa: E402

NS = 1e-9
PS = 1e-12

# the runs of bench/divider.sp, and that of bench/counter.sp
STUCK = "divider_stuck.txt"
RUN = "divider_run.txt"
COUNT = "divider_count.txt"
FAST = "divider_fast.txt"

# The deck runs its near-1 GHz case only below this supply, which is the slow corner's.
FAST_CASE_VDD = 1.75

# INJ_EN in the main run: the rise at the start, then four drops near lock
ENABLE_EDGES = 9

# Edges closer than this to the start of a run belong to the ring's start-up.
START = 3 * NS


class Waves:
    """Rising and falling edges of every vector of one run, at half the supply."""

    def __init__(self, data, vdd):
        if not vdd > 0:
            raise ValueError("vdd must be positive")
        self.time = data["time"]
        self.data = data
        self.vdd = vdd

    def wave(self, name):
        key = f"v({name})"
        if key not in self.data:
            raise ValueError(f"no vector {key}")
        return self.data[key]

    def rises(self, name):
        return crossings(self.time, self.wave(name), self.vdd / 2, "rise")

    def falls(self, name):
        return crossings(self.time, self.wave(name), self.vdd / 2, "fall")

    def high(self, name, t):
        """Whether name is above half the supply at time t."""
        return bool(np.interp(t, self.time, self.wave(name)) > self.vdd / 2)

    def high_between(self, name, start, end):
        """Whether name is above half the supply anywhere in (start, end]."""
        inside = (self.time > start) & (self.time <= end)
        values = self.wave(name)[inside]
        return bool(values.size and np.max(values) > self.vdd / 2) or self.high(name, end)


def first_after(edges, t, within=np.inf):
    """First of edges after t and no later than t + within, or None."""
    later = edges[(edges > t) & (edges <= t + within)]
    return float(later[0]) if later.size else None


def last_before(edges, t, within=np.inf):
    """Last of edges before t and no earlier than t - within, or None."""
    earlier = edges[(edges < t) & (edges >= t - within)]
    return float(earlier[-1]) if earlier.size else None


def need(value, what):
    if value is None:
        raise ValueError(f"no {what}")
    return value


def narrowest_pulse(waves, name, start=START):
    """Narrowest high or low pulse (s) of name after start."""
    edges = np.sort(np.concatenate((waves.rises(name), waves.falls(name))))
    edges = edges[edges > start]
    if edges.size < 3:
        raise ValueError(f"{name} has fewer than three edges after {start:g} s")
    return float(np.min(np.diff(edges)))


def sel_pulses(waves, shortest=100 * PS):
    """Rises of SEL that stay high for at least shortest, and those that do not (runts).

    A runt comes from REFB rising in the arming decision itself. It is harmless
    while REFBD and LINE are both low, and it arms nothing.
    """
    rises, falls = waves.rises("sel"), waves.falls("sel")
    rises = rises[rises > START / 10]
    kept, runts = [], []
    for rise in rises:
        fall = first_after(falls, rise)
        (runts if fall is not None and fall - rise < shortest else kept).append(float(rise))
    return np.array(kept), np.array(runts)


def armings(waves):
    """(LINE fall, SEL rise) of every arming: SEL rising within 0.6 ns of a LINE fall."""
    falls = waves.falls("line")
    pairs = []
    for sel in sel_pulses(waves)[0]:
        fall = last_before(falls, sel, 0.6 * NS)
        if fall is None:
            raise ValueError(f"SEL rose at {sel:g} s with no LINE fall in the 0.6 ns before")
        pairs.append((fall, float(sel)))
    return pairs


def is_normal(waves, fall):
    """Whether the arming at this LINE fall compared: the PFD was free (PFDRST low) just before it.

    A re-phase arming finds the PFD held.
    """
    return not waves.high("pfdrst", fall - 50 * PS)


def arming_before(waves, t, within=3 * NS):
    """The arming whose LINE fall is the last one before t, or None."""
    found = [pair for pair in armings(waves) if t - within <= pair[0] < t]
    return found[-1] if found else None


def normal_arming(waves, ref):
    """Timing of the arming that REFB's rise at ref injects, in ps (and the delay in ns)."""
    fall, sel = need(arming_before(waves, ref), f"arming before the REFB rise at {ref:g} s")
    line_rise = need(first_after(waves.rises("line"), fall), "LINE rise after the arming")
    refbd = need(first_after(waves.rises("refbd"), ref, 1 * NS), "REFBD rise after REFB")
    fb = need(first_after(waves.rises("fb"), line_rise, 0.5 * NS), "FB rise after LINE")
    fbref = need(first_after(waves.rises("fbref"), refbd, 0.5 * NS), "FBREF rise after REFBD")
    rst_rise = need(first_after(waves.rises("pfdrst"), fall - 0.1 * NS, 0.5 * NS), "PFDRST rise at the arming")
    rst_fall = need(first_after(waves.falls("pfdrst"), rst_rise, 1 * NS), "PFDRST fall after the arming")
    sel_fall = need(first_after(waves.falls("sel"), sel), "SEL fall after the arming")
    figures = {
        "sel_delay_ps": (sel - fall) / PS,
        "fb_skew_ps": ((fb - line_rise) - (fbref - refbd)) / PS,
        "fb_delay_ps": (fb - line_rise) / PS,
        "pfdrst_start_ps": (rst_rise - fall) / PS,
        "pfdrst_pulse_ps": (rst_fall - rst_rise) / PS,
        "pfdrst_end_ps": (rst_fall - fall) / PS,
        "sel_clear_ps": (sel_fall - max(refbd, line_rise)) / PS,
        "mux_wait_ps": (refbd - line_rise) / PS,
        "refbd_delay_ns": (refbd - ref) / NS,
    }
    figures["refbd_margin_ps"] = (figures["refbd_delay_ns"] * NS / PS
                                  - max(figures["sel_delay_ps"], figures["pfdrst_end_ps"]))
    return figures


def late_reference(waves, refs, latest=0.35 * NS):
    """REFB rising up to latest after the arming LINE fall, for each rise in refs.

    Returns the offsets (s) of REFB after the LINE fall, the least time (s)
    from the end of PFDRST to REFBD's rise over the armed cycles, and the
    number of cycles in which UP was not set by REFBD after PFDRST. An armed
    cycle must also have UP low when PFDRST ends. Re-phase armings are left
    out. REFB inside the arming
    decision may leave the injection skipped, which is allowed, but UP must
    then be set all the same.
    """
    offsets, margins, missed = [], [], 0
    falls = waves.falls("line")
    arms = [fall for fall, _ in armings(waves)]
    for ref in refs:
        fall = last_before(falls, ref + 1 * PS, latest)
        if fall is None:
            continue
        offsets.append(ref - fall)
        refbd = need(first_after(waves.rises("refbd"), ref, 1 * NS), "REFBD rise after REFB")
        armed = any(abs(fall - arm) < 1 * PS for arm in arms)
        # a re-phase arming holds the PFD, so it has no arming pulse and sets no UP
        if armed and not is_normal(waves, fall):
            continue
        up_set = first_after(waves.rises("up"), refbd - 50 * PS, 0.8 * NS) is not None
        if not armed:
            up_set = up_set or waves.high("up", refbd + 0.6 * NS)
        if armed:
            rst_fall = need(first_after(waves.falls("pfdrst"), fall, 1 * NS), "PFDRST fall after the arming")
            margins.append(refbd - rst_fall)
            up_set = up_set and not waves.high("up", rst_fall + 10 * PS)
        missed += int(not up_set)
    if not margins:
        raise ValueError("no armed cycle among the late reference edges")
    return offsets, min(margins), missed


def injection_ends(waves):
    """Falls of SEL that end an armed injection: LINE and REFBD both high, not a timeout."""
    ends = []
    for _, rise in armings(waves):
        fall = first_after(waves.falls("sel"), rise)
        if fall is not None and waves.high("refbd", fall - 20 * PS) and waves.high("line", fall - 20 * PS):
            ends.append(fall)
    return ends


def early_releases(waves, hold=1 * NS, within=0.5 * NS):
    """Releases of the PFD from a hold that do not come right after the end of an armed injection.

    A release is a fall of PFDRST after it was high for longer than hold; it must come within
    `within` after a SEL fall that ended an injection (a SEL timeout keeps the PFD held).
    Short pulses on a PFD that is already free are not releases.
    """
    ends = injection_ends(waves)
    rises, falls = waves.rises("pfdrst"), waves.falls("pfdrst")
    count = 0
    for fall in falls[falls > START]:
        rise = last_before(rises, fall)
        if rise is not None and fall - rise <= hold:
            continue
        if not any(0 <= fall - end < within for end in ends):
            count += 1
    return count


def held_flag_errors(waves):
    """Held flags that miss an event, keep a stale one, change away from a capture, or leave their source set.

    A capture is a rising edge of the divider's HALF. The flags of capture k
    must hold what their sources did between the end of WCLR after capture
    k - 1 and capture k, sampled when WCLR of capture k ends. Returns the
    number of errors and the number of comparisons.
    """
    captures = waves.rises("xdut.half")
    wclr_falls = waves.falls("wclr")
    sources = {"armedq": "xdut.armed", "wideq": "wide", "earlyq": "early"}
    runts = sel_pulses(waves)[1]
    arms = np.array([sel for fall, sel in armings(waves) if is_normal(waves, fall)])
    errors, checks = 0, 0
    ends = []
    sel_rises, sel_falls = waves.rises("sel"), waves.falls("sel")
    for capture in captures:
        end = first_after(wclr_falls, capture, 3 * NS)
        # A re-phase may arm right after a capture and stop the ring at the mux with HALF still high,
        # so WCLR then lasts until the injected edge.
        waiting = first_after(sel_rises, capture, 1 * NS)
        if end is None and waiting is not None:
            end = first_after(wclr_falls, first_after(sel_falls, waiting) or np.inf, 1 * NS)
        if end is None:
            if capture < waves.time[-1] - 3 * NS:
                errors += 1
            ends.append(None)
            continue
        ends.append(end)
        for source in sources.values():
            if waves.high(source, end + 50 * PS):
                errors += 1
    for k in range(1, len(captures)):
        start, end = ends[k - 1], ends[k]
        if start is None or end is None:
            continue
        for held, source in sources.items():
            if held == "armedq":
                if np.any((runts > start) & (runts <= captures[k])):
                    continue
                expected = bool(np.any((arms > start) & (arms <= captures[k])))
            else:
                expected = waves.high_between(source, start, captures[k])
            checks += 1
            if waves.high(held, end) != expected:
                errors += 1
    for held in sources:
        changes = np.concatenate((waves.rises(held), waves.falls(held)))
        for change in changes[changes > START]:
            if not np.any((change >= captures) & (change <= captures + 1 * NS)):
                errors += 1
    return errors, checks


def counter_errors(waves, clock="muxc", divided="divc", bits=("nc2", "nc1", "nc0")):
    """DIV periods of the stand-alone counter that do not hold N clock cycles.

    A period counts when NSEL is the same over it and over the 1 ns before it,
    so that the terminal count loaded at its first edge is settled. Returns the number of wrong periods, the periods checked for each N, and
    the clock frequency (Hz).
    """
    clock_rises = waves.rises(clock)
    clock_rises = clock_rises[clock_rises > START]
    div_rises = waves.rises(divided)
    div_rises = div_rises[div_rises > START]
    changes = np.sort(np.concatenate([np.concatenate((waves.rises(b), waves.falls(b))) for b in bits]))
    if clock_rises.size < 3:
        raise ValueError("the counter clock does not run")
    errors = 0
    checked = {n: 0 for n in range(4, 9)}
    for start, end in zip(div_rises[:-1], div_rises[1:]):
        if np.any((changes > start - 1 * NS) & (changes <= end)):
            continue
        n = 4 + sum(int(waves.high(b, start)) << (len(bits) - 1 - i) for i, b in enumerate(bits))
        count = int(np.count_nonzero((clock_rises > start) & (clock_rises <= end)))
        if n not in checked:
            raise ValueError(f"NSEL gives N = {n}, outside 4 to 8")
        checked[n] += 1
        if count != n:
            errors += 1
    frequency = (clock_rises.size - 1) / (clock_rises[-1] - clock_rises[0])
    return errors, checked, frequency


def stuck_figures(waves):
    """REFB stuck low: timeout, REFLOST, DIV still running, and REFLOST cleared once INJ_EN falls.

    INJ_EN rises, and falls after the second timeout.
    """
    arms = armings(waves)
    if len(arms) < 2:
        raise ValueError("fewer than two armings with REFB stuck low")
    sel_falls = waves.falls("sel")
    timeouts = [need(first_after(sel_falls, sel), "SEL fall after an arming") for _, sel in arms[:2]]
    line_rise = need(last_before(waves.rises("line"), timeouts[0]), "LINE rise before the timeout")
    inj_fall = need(first_after(waves.falls("inj_en"), timeouts[1]), "INJ_EN fall after the second timeout")
    if inj_fall > waves.time[-1] - 1 * NS:
        raise ValueError("the run ends less than 1 ns after INJ_EN falls")
    lost_rises = waves.rises("reflost")
    # REFLOST and SEL's fall both follow the second timeout, in either order
    early_lost = int(np.count_nonzero(lost_rises < timeouts[1] - 0.5 * NS))
    div_rises = waves.rises("div")
    div_rises = div_rises[(div_rises > arms[0][0]) & (div_rises < inj_fall)]
    if div_rises.size < 2:
        raise ValueError("DIV stopped with REFB stuck low")
    return {
        "sel_timeout_ns": (timeouts[0] - line_rise) / NS,
        "reflost": int(waves.high("reflost", inj_fall - 50 * PS)),
        "reflost_cleared": int(not waves.high("reflost", waves.time[-1])),
        "div_gap_ns": float(np.max(np.diff(div_rises))) / NS,
    }, early_lost


def timeout_resets(waves):
    """SEL's fall to PFDRST's rise (s) at every SEL timeout that found the PFD free.

    A timeout is a SEL fall after an arming with REFBD still low. Once the PFD is held it stays in
    reset across a timeout, so only those with PFDRST low 0.5 ns before count. The timeout holds the
    PFD through its own gate, so PFDRST may rise before SEL falls, which gives a negative delay.
    """
    delays = []
    for _, rise in armings(waves):
        fall = first_after(waves.falls("sel"), rise)
        if fall is None or waves.high("refbd", fall - 20 * PS) or waves.high("pfdrst", fall - 0.5 * NS):
            continue
        delays.append(need(first_after(waves.rises("pfdrst"), fall - 0.5 * NS, 1 * NS),
                           f"PFDRST rise at the timeout at {fall:g} s") - fall)
    return delays


def enable_phases(waves, refs, train):
    """Phase of every INJ_EN edge after the first, in periods of train after the REFB rise before it."""
    edges = np.sort(np.concatenate((waves.rises("inj_en"), waves.falls("inj_en"))))
    if edges.size != ENABLE_EDGES:
        raise ValueError(f"{edges.size} INJ_EN edges in the main run, {ENABLE_EDGES} expected")
    period = float(np.mean(np.diff(train)))
    return [(edge - need(last_before(refs, edge), "REFB rise before an INJ_EN edge")) / period
            for edge in edges[1:]]


def pulse_width(waves, name, start, within=1 * NS):
    """Width (s) of the first pulse of name rising in (start, start + within], or None."""
    rise = first_after(waves.rises(name), start, within)
    if rise is None:
        return None
    return need(first_after(waves.falls(name), rise), f"{name} fall after {rise:g} s") - rise


def up_excess(waves, ref, before=0.6 * NS):
    """UP's width less DN's less FB's lateness after FBREF (s), at the comparison of the REFB rise ref."""
    fbref = need(first_after(waves.rises("fbref"), ref, 1 * NS), f"FBREF rise after {ref:g} s")
    fb = need(first_after(waves.rises("fb"), fbref - before, 5 * NS), f"FB rise near {fbref:g} s")
    up = need(pulse_width(waves, "up", fbref - 50 * PS, 1 * NS), f"UP after FBREF at {fbref:g} s")
    dn = need(pulse_width(waves, "dn", fb - 50 * PS, 1 * NS), f"DN after FB at {fb:g} s")
    return (up - dn) - (fb - fbref), fb - fbref


def compare_figures(waves, ref, next_ref, late_ref):
    """A compared cycle whose arming was refused (REFB high at the check) and the re-phase after it.

    The ring's lateness is FB less FBREF, and UP must outlast DN by that as much as it does in the
    normal comparison of a late ring (late_ref), which holds the PFD's own offset. In the re-phase
    that follows, neither UP nor DN may rise, and DIV must rise just after the injected edge and again
    N MUX edges later, so the count restarted there. Without a DIV rise at the injected edge the count
    reads 0.
    """
    if any(ref - 0.1 * NS < sel < ref + 1.5 * NS for _, sel in armings(waves)):
        raise ValueError(f"SEL armed at the REFB rise of the compare case at {ref:g} s")
    excess, lateness = up_excess(waves, ref, 0)
    normal, normal_lateness = up_excess(waves, late_ref)
    if lateness <= 0 or normal_lateness <= 0:
        raise ValueError("the ring was not late in the compare case or in its normal reference")
    fbref = need(first_after(waves.rises("fbref"), ref, 1 * NS), "FBREF rise of the compare case")
    reset = need(first_after(waves.falls("up"), fbref), "end of the comparison")
    rephase = [(fall, sel) for fall, sel in armings(waves) if reset < fall < next_ref]
    if len(rephase) != 1 or is_normal(waves, rephase[0][0]):
        raise ValueError(f"{len(rephase)} armings after the compare case, one re-phase expected")
    end = need(first_after(waves.falls("sel"), rephase[0][1]), "SEL fall of the re-phase")
    pumped = sum(int(np.count_nonzero((waves.rises(name) > reset) & (waves.rises(name) < end + 0.5 * NS)))
                 for name in ("up", "dn"))
    refbd = need(first_after(waves.rises("refbd"), next_ref, 1 * NS), "REFBD rise of the re-phase")
    injected = need(first_after(waves.rises("mux"), refbd, 1 * NS), "injected MUX edge of the re-phase")
    div = waves.rises("div")
    wrap = first_after(div, injected, 0.6 * NS)
    if wrap is None:
        wrap = following = injected
    else:
        following = need(first_after(div, wrap), "DIV rise after the re-phase")
    mux = waves.rises("mux")
    return {"compare_lateness_ps": lateness / PS,
            "compare_up_error_ps": (excess - normal) / PS,
            "rephase_pump": pumped,
            "rephase_count": int(np.count_nonzero((mux > wrap) & (mux <= following)))}


def late_figures(waves, early_ref, next_ref):
    """A reference edge that rose and fell before the arming check: the check holds the PFD, no DN
    is made, and one re-phase arming injects the next edge."""
    ref_fall = need(first_after(waves.falls("refb"), early_ref), "fall of the early REFB")
    armed = [(fall, sel) for fall, sel in armings(waves) if early_ref < fall < next_ref]
    end = need(first_after(waves.falls("sel"), armed[-1][1]) if armed else None, "SEL fall after the early REFB")
    dn = waves.rises("dn")
    return {"late_dn": int(np.count_nonzero((dn > early_ref) & (dn < end))),
            "late_rephased": int(len(armed) == 1 and armed[0][0] > ref_fall and not is_normal(waves, armed[0][0])
                                 and waves.high("refbd", end - 20 * PS))}


def drop_figures(waves, start, next_ref):
    """The compared arming, LOCKED high, whose reference pulse is missing: the width of its lone DN."""
    armed = [(fall, sel) for fall, sel in armings(waves)
             if start < fall < next_ref - 3 * NS and is_normal(waves, fall)]
    if len(armed) != 1:
        raise ValueError(f"{len(armed)} compared armings before the dropped reference pulse, one expected")
    fall, sel = armed[0]
    if not waves.high("locked", sel):
        raise ValueError("LOCKED was low at the arming of the dropped pulse")
    width = need(pulse_width(waves, "dn", sel, 3 * NS), "DN at the dropped pulse")
    return {"drop_dn_ps": width / PS}


def fast_ring_figures(waves):
    """Armings with the ring near 1 GHz: the narrowest arming pulse on PFDRST and the least ARM lead.

    Only armings that find the PFD free count, since a held PFD shows no pulse. An arming whose
    PFDRST never reaches half the supply gives a pulse of 0. The lead is the LINE fall less the
    last ARM rise up to 0.5 ns after it, negative for a late ARM. Returns the figures and the ring frequency (Hz) from its MUX periods.
    """
    pulses, leads = [], []
    arm_rises = waves.rises("xdut.arm")
    for fall, _ in armings(waves):
        if waves.high("pfdrst", fall - 50 * PS):
            continue
        rise = first_after(waves.rises("pfdrst"), fall - 50 * PS, 0.5 * NS)
        end = first_after(waves.falls("pfdrst"), rise, 1 * NS) if rise is not None else None
        pulses.append(end - rise if end is not None else 0.0)
        arm = need(last_before(arm_rises, fall + 0.5 * NS, 2 * NS), f"ARM rise near the arming LINE fall at {fall:g} s")
        leads.append(fall - arm)
    if len(pulses) < 2:
        raise ValueError(f"{len(pulses)} armings with the PFD free near 1 GHz, 2 or more expected")
    periods = np.diff(waves.rises("mux"))
    periods = periods[(periods > 0.5 * np.median(periods)) & (periods < 1.5 * np.median(periods))]
    return {"fast_arm_pulse_ps": min(pulses) / PS, "fast_arm_lead_ps": min(leads) / PS,
            "fast_ring_mhz": 1e-6 / float(np.median(periods))}


def fast_case(directory, vdd):
    """Figures of the near-1 GHz case, which the deck runs at the slow corner only."""
    if vdd >= FAST_CASE_VDD:
        return {}
    return fast_ring_figures(Waves(read_wrdata(pathlib.Path(directory) / FAST), vdd))


def counter_figures(directory, vdd):
    """The counter at 1.2 GHz, and REFLOST from its watchdog with REFB stuck high from enable."""
    waves = Waves(read_wrdata(pathlib.Path(directory) / COUNT), vdd)
    errors, checked, frequency = counter_errors(waves)
    for n, count in checked.items():
        if count == 0:
            raise ValueError(f"no clean DIV period of the counter at N = {n}")
    enable = need(first_after(waves.rises("injc"), 0), "INJ_EN rise in the counter run")
    lost = first_after(waves.rises("lostc"), enable)
    return {"count_mhz": frequency / 1e6, "count_errors": errors,
            "reflost_stuck_high": int(waves.high("lostc", waves.time[-1])),
            "reflost_stuck_high_ns": (lost - enable) / NS if lost is not None else -1}


def figures(directory, vdd):
    directory = pathlib.Path(directory)
    stuck = Waves(read_wrdata(directory / STUCK), vdd)
    run = Waves(read_wrdata(directory / RUN), vdd)
    result = {}

    # REFB stuck low
    stuck_result, early_lost = stuck_figures(stuck)
    result.update(stuck_result)

    # a timeout after injections, with the PFD free: the run's last arming finds no REFB
    resets = timeout_resets(stuck) + timeout_resets(run)
    if not resets:
        raise ValueError("no SEL timeout found the PFD free, so its reset at the timeout is not seen")
    result["pfdrst_timeout_ps"] = max(resets) / PS

    # REFB pulses of the main run: one alone, two of the fast train, two near lock, five placed,
    # six more near lock, then two, one 6.5 ns early, one and one after a dropped pulse
    refs = run.rises("refb")
    refs = refs[refs > 0.3 * NS]
    if refs.size != 21:
        raise ValueError(f"{refs.size} REFB rises in the main run, 21 expected")
    first = need(arming_before(run, refs[1], 6 * NS), "first arming before the train")
    result["first_wait_ns"] = (refs[1] - first[0]) / NS
    result.update(normal_arming(run, refs[4]))

    # late reference, and the one 0.5 ns early that must be skipped
    offsets, margin, missed = late_reference(run, refs[[5, 6, 8, 9]])
    result["late_ref_cases"] = len(offsets)
    result["late_ref_offset_min_ps"] = min(offsets) / PS
    result["late_ref_offset_max_ps"] = max(offsets) / PS
    result["late_ref_margin_ps"] = margin / PS
    result["late_ref_up_missed"] = missed
    skipped = not any(refs[7] - 0.1 * NS < sel < refs[7] + 1.5 * NS for _, sel in armings(run))
    result["early_ref_skipped"] = int(skipped)

    # the compared cycle with REFB already high at the check, and the re-phase after it
    result.update(compare_figures(run, refs[7], refs[8], refs[6]))

    # an edge 6.5 ns early, then one dropped with LOCKED high
    result.update(late_figures(run, refs[18], refs[19]))
    result.update(drop_figures(run, refs[19], refs[20]))

    # INJ_EN dropped near lock, at phases across the reference period
    phases = enable_phases(run, refs, refs[10:16])
    result["enable_phase_min"] = min(phases)
    result["enable_phase_max"] = max(phases)

    # EARLY and WIDE events against the REFB rise before them
    events = np.concatenate((run.rises("early"), run.rises("wide")))
    offsets = [event - last_before(refs, event) for event in events if last_before(refs, event) is not None]
    if not offsets:
        raise ValueError("no EARLY or WIDE event after a REFB rise")
    result["flag_event_min_ns"] = min(offsets) / NS
    result["flag_event_max_ns"] = max(offsets) / NS

    # faults counted over both runs
    result["false_reflost"] = early_lost + run.rises("reflost").size
    result["pfd_early_release"] = early_releases(stuck) + early_releases(run)
    held = [held_flag_errors(stuck), held_flag_errors(run)]
    result["sel_runts"] = sel_pulses(stuck)[1].size + sel_pulses(run)[1].size
    result["held_flag_errors"] = sum(errors for errors, _ in held)
    result["held_flag_checks"] = sum(checks for _, checks in held)
    result["mux_min_pulse_ps"] = min(narrowest_pulse(stuck, "mux"), narrowest_pulse(run, "mux")) / PS

    result.update(fast_case(directory, vdd))
    return result


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("SIGNOFF_VDD is not set")
    if sys.argv[1:] not in ([], ["counter"]):
        raise SystemExit(f"unknown arguments {sys.argv[1:]}; give none, or counter")
    measure = counter_figures if sys.argv[1:] == ["counter"] else figures
    for name, value in measure(directory, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
