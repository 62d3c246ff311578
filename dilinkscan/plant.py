"""The MER model of the victim line and both neighbours, as the plant that dq_logic trains on."""

import math
from dataclasses import replace

import numpy as np

from dilinkscan import pam3mer, ternary
from dilinkscan.prbs import prbs
from dilinkscan.training import DRIVER_UNITS, ZQ_REPLICAS, ZQ_TOP, table_compare

PATTERN = prbs(7, 127)
PATTERN_BITS = 127
STREAM = 2 * PATTERN_BITS
NORMAL, FORCE_PLUS, FORCE_MINUS = 0, 1, 2
THRESHOLD_CODES = 64
DELAY_CODES = 128

# A DAC step counts as settled once what is left of it is below this, far under any margin
DAC_RESIDUE = 1e-7

# We let a delay code move the instant at most half a second per second, so that rx_clk keeps
# rising in order even when the code jumps from one end of the line to the other.
DELAY_SLEW = 0.5

# victim transition (b[n-2], b[n-1], b[n]) to edge row: rise_00, rise_10, fall_11, fall_01, none
VICTIM_ROW = np.array([4, 0, 3, 4, 4, 1, 2, 4])
# neighbour transition (g[n-1], g[n]) to edge row: rise, fall, none
NEIGHBOUR_ROW = np.array([2, 0, 1, 2])

_WINDOWS = {}
for _start in range(PATTERN_BITS):
    _WINDOWS[tuple(PATTERN[(_start + np.arange(7)) % PATTERN_BITS])] = _start

BYTE_BITS = [np.array([(byte >> j) & 1 for j in range(8)], dtype=np.int8) for byte in range(256)]
PATTERN_BYTES = [sum(int(PATTERN[(start + j) % PATTERN_BITS]) << j for j in range(8)) for start in range(PATTERN_BITS)]
SENT = np.resize(PATTERN, STREAM).astype(np.int8)
# sample phase of each sample of the period, and the period wrapped on by 8 samples
PHASE = np.arange(STREAM) % 2
WRAPPED = np.arange(STREAM + 8) % STREAM


class CausalityError(RuntimeError):
    """The plant was asked for a decision that depends on codes or bits it has not been given yet."""


class StreamError(RuntimeError):
    """The driver's four streams are not a line that the plant's edges describe."""


class Plant:
    """Line, slicers, DACs and WCK delay of one characterised corner, a received word at a time.

    Plant time is in seconds from the launch of line bit 0 at the mux output. Line bit n launches
    at n UI, and sample k is taken at clk_e (k even) or clk_o (k odd) at its slicer's instant for
    the delay code then in force. Received word w holds samples 8w to 8w + 7, bit 0 first, and
    reaches rx_data word_latency after its last sample.
    """

    MODES = (NORMAL, FORCE_PLUS, FORCE_MINUS)

    def __init__(self, characterisation, neighbour_phases=(42, 85), noise=0.0, seed=1, word_latency=2.5e-9,
                 zq_offset=0.0, ffe_weight=0):
        c = characterisation
        if isinstance(ffe_weight, bool) or not isinstance(ffe_weight, (int, np.integer)) \
                or not 0 <= ffe_weight < ternary.STEPS:
            raise ValueError(f"FFE weight {ffe_weight!r} is not a whole 0 to {ternary.STEPS - 1}")
        self.ffe_weight = int(ffe_weight)
        self.characterisation = c
        self.ui = float(c.ui)
        self.spu = int(c.spu)
        self.word_latency = float(word_latency)
        self.noise = float(noise)
        self.random = np.random.default_rng(seed)
        if self.noise < 0:
            raise ValueError(f"noise {self.noise} is negative")
        if len(neighbour_phases) != 2 or len(set(int(p) % PATTERN_BITS for p in neighbour_phases)) != 2 \
                or any(int(p) % PATTERN_BITS == 0 for p in neighbour_phases):
            raise ValueError(f"neighbour phases {neighbour_phases} must be two different phases other than 0")
        self.neighbour_phases = tuple(int(p) % PATTERN_BITS for p in neighbour_phases)
        self.zq_offset = float(zq_offset)
        if not math.isfinite(self.zq_offset):
            raise ValueError(f"ZQ comparator offset {zq_offset} is not a number")
        self.zq_tables = c.zq

        self._load_edges(c)
        self.offsets = np.asarray(c.offsets, dtype=float)
        self.dac_map = np.asarray(c.dac_map, dtype=float)
        self.tau = float(c.dac_settle_tau)
        self.delay_settle = float(c.delay_settle)
        self.instants = np.stack([np.asarray(c.even_instant, dtype=float), np.asarray(c.odd_instant, dtype=float)])
        delays = np.asarray(c.sampling_delay, dtype=float)
        # each slicer samples at its own delay, the phase instant holds the mean of its pair
        self.slicer_skew = delays - np.repeat([delays[:2].mean(), delays[2:].mean()], 2)
        self.skew_after = max(0.0, float(self.slicer_skew.max()))
        if self.offsets.shape != (4,) or self.dac_map.shape != (THRESHOLD_CODES,) \
                or self.instants.shape != (2, DELAY_CODES) or delays.shape != (4,):
            raise ValueError("characterisation arrays have the wrong sizes")
        if not (self.tau > 0 and self.delay_settle > 0):
            raise ValueError("settling times must be positive")

        self.periodic = None
        if self.victim_edges is not None:
            self.periodic = self._grid_values(np.arange(PATTERN_BITS * self.spu), periodic=True)
        self._values = {}
        self._decisions = {}
        self._tables = {}
        self.reset()

    # edges

    def _load_edges(self, c):
        victim = c.victim
        if victim is None:
            raise ValueError(f"the characterisation at {c.corner} holds no NRZ edges")
        edges = [np.array(getattr(victim, name), dtype=float) for name in ("rise_00", "rise_10", "fall_11", "fall_01")]
        length = len(edges[0])
        if length == 0 or length % self.spu or any(len(edge) != length for edge in edges):
            raise ValueError("victim edges are not whole UIs of equal length")
        self.length = length // self.spu

        # The fitted tails of the four edges differ a little, and a periodic pattern would drift
        # by that difference every period, so we set each held tail to the common swing.
        swing = float(np.mean([edges[0][-1], edges[1][-1], -edges[2][-1], -edges[3][-1]]))
        if not swing > 0:
            raise ValueError(f"victim edges swing {swing:.4g} V, not a positive step")
        adjustment = [abs(edges[0][-1] - swing), abs(edges[1][-1] - swing),
                      abs(edges[2][-1] + swing), abs(edges[3][-1] + swing)]
        for edge, sign in zip(edges, (1, 1, -1, -1)):
            edge[-1] = sign * swing
        self.swing = swing
        self.level = float(victim.level)
        # the quiet line idles at the level the characterisation started from, high or low
        self.idle = int(self.level > 0.7 * c.vddq)
        if self.ffe_weight:
            edges = self._with_post_tap(edges)
        self.victim_edges = np.vstack(edges + [np.zeros(length)])

        neighbours, finals = [], []
        for rise, fall in zip(c.aggressors.rise, c.aggressors.fall):
            rise = np.array(rise, dtype=float)
            fall = np.array(fall, dtype=float)
            if rise.shape != (length,) or fall.shape != (length,):
                raise ValueError("neighbour edges are not as long as the victim's")
            final = 0.5 * (rise[-1] - fall[-1])
            adjustment += [abs(rise[-1] - final), abs(fall[-1] + final)]
            rise[-1], fall[-1] = final, -final
            neighbours.append(np.vstack([rise, fall, np.zeros(length)]))
            finals.append(final)
        if len(neighbours) != 2:
            raise ValueError(f"{len(neighbours)} neighbours characterised, not 2")
        self.neighbour_edges = neighbours
        self.neighbour_finals = finals
        self.tail_adjustment = float(max(adjustment))
        for table in [self.victim_edges] + neighbours:
            if not np.all(np.isfinite(table)):
                raise ValueError("edges hold a non-finite value")

        # grid points only: tap k of phase r is sample r + k spu of each edge
        from dilinkscan.mer import EdgeTable
        phases = np.arange(self.spu) / self.spu
        self.victim_sum = EdgeTable(self.victim_edges[:4], self.spu)
        self.victim_taps = self.victim_sum.table(phases, (0, self.length))
        self.neighbour_sums = [EdgeTable(edges[:2], self.spu) for edges in neighbours]
        self.neighbour_taps = [edges.table(phases, (0, self.length)) for edges in self.neighbour_sums]

    def _with_post_tap(self, edges):
        """The four victim edges with the transmit FFE's post tap, as a linear driver gives them.

        With alpha = ffe_weight / 32 the main tap drives 1 - alpha of the conductance with the bit
        and the post tap alpha with the previous bit inverted, so an edge of the history (x, y, z)
        becomes (1 - alpha) times itself plus alpha times the edge of (not x, not y, not z) one UI
        later. The idle level and the swing follow the same way, and the swing turns negative
        above weight 16, where the post tap outweighs the main one.
        """
        alpha = self.ffe_weight / ternary.STEPS
        spu = self.spu
        # rise_00, rise_10, fall_11, fall_01 and the edge of each history inverted
        inverse = (2, 3, 0, 1)
        swing = (1 - 2 * alpha) * self.swing
        shaped = []
        for index, sign in zip(range(4), (1, 1, -1, -1)):
            later = np.concatenate([np.zeros(spu), edges[inverse[index]][:-spu]])
            edge = (1 - alpha) * edges[index] + alpha * later
            edge[-1] = sign * swing
            shaped.append(edge)
        self.level += (-alpha if self.idle else alpha) * self.swing
        self.swing = swing
        return shaped

    def set_ffe(self, weight, share=ternary.NRZ_SHARE):
        """The driver's FFE weight from here on; both groups of a tap carry the bit, so the share
        does not enter.

        The whole line is taken at the new weight, which is exact once the edges of the bits sent
        before the change have settled (48 UI, far inside a scan point's settle time).
        """
        if isinstance(weight, bool) or not isinstance(weight, (int, np.integer)) or not 0 <= weight < ternary.STEPS:
            raise ValueError(f"FFE weight {weight!r} is not a whole 0 to {ternary.STEPS - 1}")
        if int(weight) == self.ffe_weight:
            return
        self.ffe_weight = int(weight)
        self._load_edges(self.characterisation)
        self.periodic = self._grid_values(np.arange(PATTERN_BITS * self.spu), periodic=True)
        self._values, self._decisions, self._tables = {}, {}, {}
        self._current = None

    def _grid_values(self, grid, periodic=False, line=None, phase=0):
        """Noiseless waveform at grid points j (time j / spu UI), by superposing every edge.

        The edges of bits older than the edge length have settled, and their sum telescopes to
        the swing times the change of the line since it idled.
        """
        grid = np.asarray(grid, dtype=np.int64)
        spu, length = self.spu, self.length
        newest = grid // spu
        phase_index = grid % spu
        bits = newest[:, None] - np.arange(length)[None, :]
        settled = newest - length

        if periodic:
            def victim(n):
                return PATTERN[np.mod(n, PATTERN_BITS)]
        else:
            victim = line
        value = self.level + self.swing * (victim(settled) - self.idle)
        code = 4 * victim(bits - 2) + 2 * victim(bits - 1) + victim(bits)
        value = value + self.victim_sum.at(self.victim_taps, VICTIM_ROW[code], phase_index)

        for edges, taps, final, offset in zip(self.neighbour_sums, self.neighbour_taps, self.neighbour_finals,
                                              self.neighbour_phases):
            def neighbour(n):
                return PATTERN[np.mod(n + phase + offset, PATTERN_BITS)]
            code = 2 * neighbour(bits - 1) + neighbour(bits)
            value = value + final * neighbour(settled) + edges.at(taps, NEIGHBOUR_ROW[code], phase_index)
        return value

    def _periodic_value(self, position):
        """Steady waveform at fractional grid positions, with the victim on pattern index 0 at bit 0."""
        size = PATTERN_BITS * self.spu
        position = np.mod(position, size)
        low = np.floor(position).astype(np.int64)
        fraction = position - low
        return (1 - fraction) * self.periodic[low % size] + fraction * self.periodic[(low + 1) % size]

    # the steady state at one code set

    def sample_positions(self, dly, k):
        """Grid position of each slicer's sample k at a settled delay code, shape (2 slicers, len(k))."""
        k = np.asarray(k)
        phase = k % 2
        base = self.instants[phase, dly] + (k - phase) * self.ui
        slicers = 2 * phase[None, :] + np.array([[0], [1]])
        return (base[None, :] + self.slicer_skew[slicers]) / self.ui * self.spu

    def steady_values(self, dly, phase=0):
        """Input of the + and - slicer of each of the 254 samples of one pattern period, shape (2, 254)."""
        key = (dly, phase)
        if key not in self._values:
            if not 0 <= dly < DELAY_CODES:
                raise ValueError(f"delay code {dly} outside 0 to {DELAY_CODES - 1}")
            positions = self.sample_positions(dly, np.arange(STREAM)) + phase * self.spu
            self._values[key] = self._periodic_value(positions)
        return self._values[key]

    def thresholds(self, thr):
        codes = np.asarray(thr)
        if codes.shape != (4,) or np.any(codes < 0) or np.any(codes >= THRESHOLD_CODES):
            raise ValueError(f"threshold codes {thr} are not four codes 0 to {THRESHOLD_CODES - 1}")
        return self.dac_map[codes] + self.offsets

    def decisions(self, thr, dly, mode, phase=0):
        """Decision of each sample of the period after a previous decision of 0 and of 1, as lists."""
        key = (tuple(int(c) for c in thr), int(dly), int(mode), phase)
        found = self._decisions.get(key)
        if found is None:
            if mode not in (NORMAL, FORCE_PLUS, FORCE_MINUS):
                raise ValueError(f"dfe_mode {mode} is not 0, 1 or 2")
            values = self.steady_values(int(dly), phase)
            limits = self.thresholds(key[0])
            plus = values[0] > limits[0::2][PHASE]
            minus = values[1] > limits[1::2][PHASE]
            after_zero = plus if mode == FORCE_PLUS else minus
            after_one = minus if mode == FORCE_MINUS else plus
            found = (after_zero.astype(int).tolist(), after_one.astype(int).tolist())
            if len(self._decisions) > 8192:
                self._decisions.clear()
            self._decisions[key] = found
        return found

    def decision_tables(self, thr, dly, mode, phase=0):
        """Decisions, and every word that starts on an even sample from either previous decision.

        Each word position also gets the smallest distance of its samples from their thresholds,
        which says how much unsettled reference the settled decisions can stand.
        """
        key = (tuple(int(c) for c in thr), int(dly), int(mode), phase)
        table = self._tables.get(key)
        if table is None:
            after_zero, after_one = self.decisions(*key)
            values = self.steady_values(int(dly), phase)
            limits = self.thresholds(key[0])
            distance = np.abs(values - np.stack([limits[0::2][PHASE], limits[1::2][PHASE]]))
            closest = distance.min(axis=0)[WRAPPED]
            word_margin = np.lib.stride_tricks.sliding_window_view(closest, 8).min(axis=1)[:STREAM:2]

            zero = np.asarray(after_zero)[WRAPPED]
            one = np.asarray(after_one)[WRAPPED]
            starts = np.arange(0, STREAM, 2)
            words = []
            for entry in (0, 1):
                state = np.full(starts.size, entry)
                byte = np.zeros(starts.size, dtype=np.int64)
                for j in range(8):
                    state = np.where(state == 1, one[starts + j], zero[starts + j])
                    byte |= state << j
                words.append((byte | state << 8).tolist())
            table = (after_zero, after_one, words, word_margin.tolist())
            if len(self._tables) > 4096:
                self._tables.clear()
            self._tables[key] = table
        return table

    def steady_stream(self, thr_codes, dly_code, dfe_mode):
        """Settled received bits r[k], k = 0 .. 253, and the victim's bits t[n] over the same span.

        The victim sends PRBS7 from pattern index 0 at line bit 0, so in an open eye
        r[k] = t[k - latency]. Starting from a 0 decision we run the loop-unrolled DFE round the
        period four times and keep the last, by when it repeats.
        """
        after_zero, after_one = self.decisions(thr_codes, dly_code, dfe_mode)
        state = 0
        for _ in range(3):
            for k in range(STREAM):
                state = after_one[k] if state else after_zero[k]
        received = []
        for k in range(STREAM):
            state = after_one[k] if state else after_zero[k]
            received.append(state)
        return np.array(received, dtype=np.int8), SENT.copy()

    # the ZQ cell

    def zq_strong(self, replica, code, zpu_units=None, swap=0):
        """The ZQ comparator's latched decision: the replica at this search code is stronger than
        its target. The pull-down replica pulls against a pull-up copy of zpu_units units."""
        if self.zq_tables is None:
            raise ValueError(f"the characterisation at {self.characterisation.corner} holds no ZQ tables")
        if replica not in ZQ_REPLICAS or not 0 <= int(code) <= ZQ_TOP[replica] or swap not in (0, 1):
            raise ValueError(f"no ZQ comparison of {replica} at code {code} with swap {swap}")
        if replica == "pull_down" and (zpu_units is None or not 0 <= int(zpu_units) <= DRIVER_UNITS):
            raise ValueError(f"pull-down replica against a pull-up copy of {zpu_units} units")
        compare = table_compare(self.zq_tables, self.zq_offset)
        return bool(compare(replica, int(code), None if zpu_units is None else int(zpu_units), swap))

    # the closed loop

    def reset(self):
        """Idle line, codes at their reset values, nothing sent or received."""
        self.line = np.full(1024, self.idle, dtype=np.int8)
        self.line_bits = 0
        self.line_phase = 0
        self.line_locked = False
        self.steady_from = None
        self.line_errors = 0
        self.slips = []
        self.known_until = 0.0
        self.codes = ((32, 32, 32, 32), 0, NORMAL)
        self.dac_segments = [[(0.0, v, v)] for v in self.dac_map[[32, 32, 32, 32]]]
        self.delay_knots = [[(0.0, float(self.instants[0, 0]))], [(0.0, float(self.instants[1, 0]))]]
        self.mode_changes = [(0.0, NORMAL)]
        self.timing_settled = 0.0
        self.dac_settled = 0.0
        self.next_word = 0
        self.decision = 0
        self.latest_sample = -math.inf
        self._current = None

    def transmit(self, byte):
        """Next tx_data byte, whose bit 0 leaves first; the line is checked against PRBS7 as it goes."""
        byte = int(byte)
        if not 0 <= byte < 256:
            raise ValueError(f"tx byte {byte} is not 8 bits")
        n = self.line_bits
        if n + 8 > len(self.line):
            self.line = np.concatenate([self.line, np.full(len(self.line), self.idle, dtype=np.int8)])
        self.line[n:n + 8] = BYTE_BITS[byte]
        self.line_bits = n + 8
        if self.line_locked and byte == PATTERN_BYTES[(n + self.line_phase) % PATTERN_BITS]:
            return
        for j in range(8):
            if self.line_locked and BYTE_BITS[byte][j] == PATTERN[(n + j + self.line_phase) % PATTERN_BITS]:
                continue
            # a lock that has held for a whole period is the line's own, and a slip from it an error
            if self.line_locked and n + j >= self.steady_from + PATTERN_BITS:
                self.line_errors += 1
                self.slips.append(n + j)
            self._relock(n + j)

    def transmit_many(self, data):
        """Several tx_data bytes in the order they leave."""
        data = list(data)
        n = self.line_bits
        if self.line_locked:
            position = (n + self.line_phase) % PATTERN_BITS
            for byte in data:
                if byte != PATTERN_BYTES[position]:
                    break
                position = (position + 8) % PATTERN_BITS
            else:
                size = 8 * len(data)
                if n + size > len(self.line):
                    grow = max(len(self.line), size)
                    self.line = np.concatenate([self.line, np.full(grow, self.idle, dtype=np.int8)])
                self.line[n:n + size] = np.unpackbits(np.array(data, dtype=np.uint8), bitorder="little")
                self.line_bits = n + size
                return
        for byte in data:
            self.transmit(byte)

    def transmit_streams(self, cycles):
        """tx_data of several clk_ser cycles, byte 0 (stream a) first; the NRZ line is stream a.

        In NRZ the main tap's b group must carry the same bits as its a group, and a cycle where it
        does not is a driver the NRZ edges do not describe.
        """
        cycles = np.asarray(cycles, dtype=np.int64)
        a, b = cycles & 0xFF, cycles >> 8 & 0xFF
        apart = np.flatnonzero(a != b)
        if apart.size:
            n = int(apart[0])
            raise StreamError(f"NRZ streams a {a[n]:#04x} and b {b[n]:#04x} differ "
                              f"at line bit {self.line_bits + 8 * n}")
        self.transmit_many(a.tolist())

    def _relock(self, n):
        self.line_locked = False
        self.steady_from = None
        if n < 6:
            return
        window = tuple(int(b) for b in self.line[n - 6:n + 1])
        start = _WINDOWS.get(window)
        if start is not None:
            self.line_phase = (start - (n - 6)) % PATTERN_BITS
            self.line_locked = True
            self.steady_from = n - 6

    @property
    def line_confirmed(self):
        """The line has followed PRBS7 for at least a whole period since it last slipped."""
        return self.line_locked and self.line_bits - self.steady_from >= PATTERN_BITS

    def line_function(self):
        bits, count, idle = self.line, self.line_bits, self.idle

        def victim(n):
            n = np.asarray(n)
            if np.any(n >= count):
                raise CausalityError(f"line bit {int(np.max(n))} asked for, {count} sent")
            return np.where(n < 0, idle, bits[np.clip(n, 0, None)])
        return victim

    def change_codes(self, time, thr, dly, mode):
        """Codes in force from plant time `time`; each change starts its own settling."""
        thr = tuple(int(c) for c in thr)
        dly, mode = int(dly), int(mode)
        if (thr, dly, mode) == self.codes:
            return
        self.thresholds(thr)
        if not 0 <= dly < DELAY_CODES or mode not in self.MODES:
            raise ValueError(f"delay code {dly} or dfe_mode {mode} out of range")
        if time < self.latest_sample:
            raise CausalityError(f"a code change at {time:.4g} s comes after a sample at {self.latest_sample:.4g} s")
        old_thr, old_dly, old_mode = self.codes

        for s in range(4):
            if thr[s] != old_thr[s]:
                start = self._dac_value(s, time)
                target = self.dac_map[thr[s]]
                segments = self.dac_segments[s]
                segments[:] = [segment for segment in segments if segment[0] < time][-2:] + [(time, start, target)]
        self.dac_settled = max(self._dac_settled(s) for s in range(4))

        if dly != old_dly:
            for phase in range(2):
                knots = self.delay_knots[phase]
                start = _interpolate(knots, time)
                target = float(self.instants[phase, dly])
                ramp = max(self.delay_settle, abs(target - start) / DELAY_SLEW)
                knots[:] = [knot for knot in knots if knot[0] < time][-2:] + [(time, start), (time + ramp, target)]
            self.timing_settled = max(self.timing_settled, self.delay_knots[0][-1][0], self.delay_knots[1][-1][0])
        if mode != old_mode:
            self.mode_changes = [change for change in self.mode_changes if change[0] < time][-2:] + [(time, mode)]
            self.timing_settled = max(self.timing_settled, time)
        self.codes = (thr, dly, mode)
        self._current = None

    def save(self):
        """Where the received stream stands, so that words computed ahead can be taken back."""
        state = self.random.bit_generator.state if self.noise else None
        return (self.next_word, self.decision, self.latest_sample, state)

    def restore(self, saved):
        self.next_word, self.decision, self.latest_sample, state = saved
        if state is not None:
            self.random.bit_generator.state = state

    def advance(self, time):
        """The codes are known to hold up to plant time `time`."""
        self.known_until = max(self.known_until, time)

    def _dac_value(self, slicer, time):
        segments = self.dac_segments[slicer]
        start_time, start, target = segments[0]
        for segment in segments:
            if time >= segment[0]:
                start_time, start, target = segment
        if time <= start_time:
            return start
        return target + (start - target) * math.exp(-(time - start_time) / self.tau)

    def _dac_settled(self, slicer):
        start_time, start, target = self.dac_segments[slicer][-1]
        step = abs(start - target)
        return start_time + self.tau * math.log(step / DAC_RESIDUE) if step > DAC_RESIDUE else start_time

    def _dac_residue(self, time):
        """Largest distance of any reference from its target at `time`."""
        largest = 0.0
        for segments in self.dac_segments:
            start_time, start, target = segments[-1]
            if time < start_time:
                return math.inf
            largest = max(largest, abs(start - target) * math.exp(-(time - start_time) / self.tau))
        return largest

    def _mode(self, time):
        mode = self.mode_changes[0][1]
        for start, value in self.mode_changes:
            if time >= start:
                mode = value
        return mode

    def sample_time(self, k):
        """When clk_e (k even) or clk_o (k odd) takes sample k, under the delay code in force then."""
        phase = k % 2
        return _solve_instant(self.delay_knots[phase], (k - phase) * self.ui)

    def word_time(self, w):
        """When rx_clk rises with received word w."""
        return self.sample_time(8 * w + 7) + self.word_latency

    def receive(self, until, saves=False):
        """Received words whose rx_clk edge comes before plant time `until`, as (time, byte) in order.

        With saves, each also carries what save() returned just before it was taken.
        """
        words = []
        while True:
            w = self.next_word
            last = self.sample_time(8 * w + 7)
            delivery = last + self.word_latency
            if delivery >= until:
                return words
            run = self._settled_run(w, until)
            if run:
                words += self._settled_words(w, run, saves)
                continue
            saved = self.save() if saves else None
            byte = self._word(w, last)
            self.next_word = w + 1
            words.append((delivery, byte, saved) if saves else (delivery, byte))

    def _settled_run(self, w, until):
        """How many words from w on are settled, steady and due before `until`."""
        if self.noise or not self.line_locked:
            return 0
        ui = self.ui
        start = self.sample_time(8 * w)
        if start - 2 * ui < self.timing_settled or start < self.dac_settled:
            return 0
        if (start - ui) / ui - self.length - 4 < self.steady_from:
            return 0
        odd = self.delay_knots[1][-1][1]
        # the last sample of word v is taken at (8 v + 6) UI + odd
        last_due = (until - self.word_latency - odd) / ui
        last_known = (self.known_until - self.skew_after - odd) / ui
        last_sent = self.line_bits - 4 - (self.skew_after + odd) / ui
        limit = min(last_due, last_known, last_sent)
        return max(0, math.ceil((limit - 6) / 8) - w)

    def _settled_words(self, w, count, saves):
        if self._current is None or self._current[0] != self.line_phase:
            self._current = (self.line_phase, self.decision_tables(*self.codes, self.line_phase))
        table = self._current[1][2]
        ui = self.ui
        odd = self.delay_knots[1][-1][1]
        index = (8 * w % STREAM) >> 1
        state = self.decision
        latest = self.latest_sample
        words = []
        for v in range(w, w + count):
            last = (8 * v + 6) * ui + odd
            word = table[state][index]
            if saves:
                words.append((last + self.word_latency, word & 0xFF, (v, state, latest, None)))
            else:
                words.append((last + self.word_latency, word & 0xFF))
            state = word >> 8
            latest = last + self.skew_after
            index += 4
            if index >= PATTERN_BITS:
                index -= PATTERN_BITS
        self.decision = state
        self.latest_sample = max(self.latest_sample, latest)
        self.next_word = w + count
        return words

    def _word(self, w, last):
        first = 8 * w
        start = self.sample_time(first)
        latest = last + self.skew_after
        if latest > self.known_until:
            raise CausalityError(f"word {w} samples up to {latest:.4g} s, codes known up to {self.known_until:.4g} s")
        if latest > self.latest_sample:
            self.latest_sample = latest
        newest_bit = int((latest + self.ui) / self.ui) + 1
        if newest_bit >= self.line_bits:
            raise CausalityError(f"word {w} needs line bit {newest_bit}, {self.line_bits} sent")
        steady = self.line_locked and (start - self.ui) / self.ui - self.length - 4 >= self.steady_from

        if steady and not self.noise and start - 2 * self.ui >= self.timing_settled:
            if self._current is None or self._current[0] != self.line_phase:
                self._current = (self.line_phase, self.decision_tables(*self.codes, self.line_phase))
            _, _, words, margin = self._current[1]
            index = (first % STREAM) >> 1
            if start >= self.dac_settled or self._dac_residue(start - 2 * self.ui) < margin[index]:
                word = words[self.decision][index]
                self.decision = word >> 8
                return word & 0xFF
        return self._word_in_detail(first, steady)

    def _word_in_detail(self, first, steady):
        """One word sample by sample, through the settling of each code and the line as sent."""
        k = np.arange(first, first + 8)
        times = np.array([self.sample_time(int(i)) for i in k])
        phase = k % 2
        slicers = 2 * phase[:, None] + np.array([0, 1])[None, :]
        instants = times[:, None] + self.slicer_skew[slicers]
        positions = instants / self.ui * self.spu
        if steady:
            values = self._periodic_value(positions + self.line_phase * self.spu)
        else:
            values = self._line_values(positions)
        if self.noise:
            values = values + self.noise * self.random.standard_normal(values.shape)

        state = self.decision
        byte = 0
        for j in range(8):
            mode = self._mode(times[j])
            use_minus = int(mode == FORCE_MINUS or (mode == NORMAL and state == 0))
            slicer = 2 * phase[j] + use_minus
            limit = self._dac_value(slicer, instants[j, use_minus]) + self.offsets[slicer]
            state = int(values[j, use_minus] > limit)
            byte |= state << j
        self.decision = state
        return byte

    def _line_values(self, positions):
        low = np.floor(positions).astype(np.int64)
        fraction = positions - low
        line = self.line_function()
        values = self._grid_values(np.concatenate([low.ravel(), low.ravel() + 1]), line=line, phase=self.line_phase)
        below, above = values[:low.size].reshape(low.shape), values[low.size:].reshape(low.shape)
        return (1 - fraction) * below + fraction * above

    def sent_bits(self):
        return self.line[:self.line_bits].copy()


def _interpolate(knots, time):
    if time <= knots[0][0]:
        return knots[0][1]
    for (t0, v0), (t1, v1) in zip(knots[:-1], knots[1:]):
        if time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
    return knots[-1][1]


def _solve_instant(knots, base):
    """Time t with t = base + instant(t), for an instant that moves slower than time."""
    last_time, last_value = knots[-1]
    if base + last_value >= last_time:
        return base + last_value
    first_time, first_value = knots[0]
    if base + first_value <= first_time:
        return base + first_value
    for (t0, v0), (t1, v1) in zip(knots[:-1], knots[1:]):
        if base + v1 < t1:
            if t1 == t0:
                continue
            slope = (v1 - v0) / (t1 - t0)
            t = (base + v0 - slope * t0) / (1 - slope)
            if t0 <= t <= t1:
                return t
    return base + last_value


# PAM3

PAM3_MODE = 3
# three periods of PRBS7 fill 254 symbols, pattern bit 0 in symbol 0
CODED_BITS = 3 * PATTERN_BITS
CODED_SYMBOLS = 2 * PATTERN_BITS
CODED = ternary.encode(np.resize(PATTERN, CODED_BITS))
# the start of every 7-bit window of PRBS7, -1 for a window that PRBS7 never holds
WINDOW_START = np.full(128, -1, dtype=np.int64)
for _window, _start in _WINDOWS.items():
    WINDOW_START[sum(bit << i for i, bit in enumerate(_window))] = _start
WAVE_CHUNK = 128
WAVE_CHUNKS_KEPT = 8
# the line check's followers that lag a leader catch up over this many symbols once it breaks
CATCH_UP = 512
# 3 x 85 = 1 modulo 127
INVERSE_THREE = 85


class Prbs7Follower:
    """PRBS7 on a growing bit stream, relocked after each break.

    A break in a lock that has held for a whole period is a slip, reported at its bit.
    """

    def __init__(self):
        self.bits = np.zeros(0, dtype=np.int8)
        self.count = 0
        self.locked = False
        self.phase = 0
        self.steady_from = None

    @property
    def confirmed(self):
        return self.locked and self.count - self.steady_from >= PATTERN_BITS

    def feed(self, bits):
        """Bits (0, 1, or -1 for no bit) after those fed before; returns the bits at which it slipped.

        While locked, bit n must be the xor of the bits 7 and 6 before it. After a break the
        follower relocks on the first window of 7 bits, not all zero, that ends at the break or later.
        """
        bits = np.asarray(bits, dtype=np.int8)
        start = self.count
        if start + bits.size > self.bits.size:
            grown = np.zeros(max(2 * self.bits.size, start + bits.size, 4096), dtype=np.int8)
            grown[:start] = self.bits[:start]
            self.bits = grown
        self.bits[start:start + bits.size] = bits
        self.count = end = start + bits.size

        # breaks of the recurrence, and the windows that a relock can start from
        first = max(start, 7)
        span = self.bits[first - 7:end] if end > first else np.zeros(7, dtype=np.int8)
        valid = span >= 0
        follows = (span[7:] == span[:-7] ^ span[1:-6]) & valid[7:] & valid[:-7] & valid[1:-6]
        breaks = first + np.flatnonzero(~follows)
        low = max(start, 6)
        windows = np.lib.stride_tricks.sliding_window_view(self.bits[low - 6:end], 7) if end > low \
            else np.zeros((0, 7), dtype=np.int8)
        usable = np.all(windows >= 0, axis=1) & np.any(windows == 1, axis=1)
        ends = low + np.flatnonzero(usable)

        slips = []
        n = start
        while n < end:
            if self.locked:
                index = np.searchsorted(breaks, n)
                if index == breaks.size:
                    return slips
                n = int(breaks[index])
                if n >= self.steady_from + PATTERN_BITS:
                    slips.append(n)
                self.locked = False
                self.steady_from = None
            index = np.searchsorted(ends, n)
            if index == ends.size:
                return slips
            n = int(ends[index])
            window = self.bits[n - 6:n + 1].astype(np.int64)
            self.phase = int((WINDOW_START[(window << np.arange(7)).sum()] - (n - 6)) % PATTERN_BITS)
            self.locked = True
            self.steady_from = n - 6
            n += 1
        return slips


class Pam3Plant(Plant):
    """The PAM3 line of a characterisation with a pam3 section, upper and lower decisions a word at a time.

    Plant time and sample k are as in Plant, one symbol a UI. A received word carries the upper
    decisions of samples 8w to 8w + 7 in bits 7:0 and the lower ones in bits 15:8. In the NRZ
    dfe_modes the four slicers decide as in Plant on the same line, and the lower byte reads 0.
    """

    MODES = (NORMAL, FORCE_PLUS, FORCE_MINUS, PAM3_MODE)

    def __init__(self, characterisation, nrz_driver=False, **options):
        self.pam3 = getattr(characterisation, "pam3", None)
        if self.pam3 is None:
            raise ValueError(f"the characterisation at {characterisation.corner} holds no pam3 section")
        self.record = characterisation
        # The PAM3 edges hold only at their own FFE weight and share, so a driver switched to NRZ
        # is the NRZ plant of the same record, kept in step with this one.
        self.nrz = Plant(characterisation, **options) if nrz_driver else None
        super().__init__(characterisation, **options)
        self.driver_changes = [(0, not nrz_driver)]

    def _load_edges(self, c):
        if c.victim is not None:
            super()._load_edges(c)
            return
        # a record of the pam3 bench holds no NRZ edges, so the edge length and idle level come from its PAM3 section
        if self.ffe_weight:
            raise ValueError(f"the characterisation at {c.corner} holds no NRZ edges for an NRZ post tap")
        self.length = self.pam3.length // self.spu
        self.idle = int(self.pam3.start[0] == ternary.HIGH)
        self.victim_edges = None

    def reset(self):
        super().reset()
        self.symbols = np.full(1024, self._idle_symbol(), dtype=np.int8)
        self.last_cycle = None
        self.two_level = Prbs7Follower()
        self.coded = [Prbs7Follower(), Prbs7Follower()]
        self.fed = {"two_level": 0, 0: 0, 1: 1}
        self.steady = None
        self.neighbour_shift = 0
        self.invalid_pairs = 0
        self.forced_low = set()
        self.received = {}
        self._waves = {}

    def set_driver(self, pam3):
        """The driver in PAM3 (its FFE on) or NRZ from the next symbol sent."""
        if not pam3 and self.nrz is None:
            raise ValueError("this PAM3 plant was built without the NRZ driver")
        self.driver_changes.append((self.line_bits, bool(pam3)))

    def set_ffe(self, weight, share):
        """The driver's FFE weight and mid share from here on, as ffe.pam3_section moves the record's
        edges; the whole line is taken at the new setting, as in Plant.set_ffe."""
        from dilinkscan import ffe

        if (weight, share) == (self.pam3.weight, self.pam3.share):
            return
        self.pam3 = ffe.pam3_section(self.record, weight, share)
        self.characterisation = replace(self.record, pam3=self.pam3)
        self._waves, self._values = {}, {}
        self._current = None
        if self.nrz is not None:
            self.nrz.set_ffe(weight)

    def _driver_pam3(self, symbol):
        state = self.driver_changes[0][1]
        for start, pam3 in self.driver_changes:
            if symbol >= start:
                state = pam3
        return state

    def _idle_symbol(self):
        return self.pam3.start[0]

    # the line

    def transmit_streams(self, cycles):
        """tx_data of several clk_ser cycles: bytes a, b, a_post and b_post, bit 0 of each first."""
        cycles = np.asarray(list(cycles), dtype=np.uint32)
        if cycles.size == 0:
            return
        streams = np.unpackbits(cycles.view(np.uint8).reshape(-1, 4), axis=1, bitorder="little")
        a, b, a_post, b_post = (streams[:, 8 * s:8 * s + 8].ravel().astype(np.int8) for s in range(4))
        n = self.line_bits
        self._check_streams(a, b, a_post, b_post, n)

        symbols = (a + b).astype(np.int8)
        size = symbols.size
        if self.nrz is not None:
            self.nrz.transmit_many(np.packbits(a.reshape(-1, 8), axis=1, bitorder="little").ravel().tolist())
        if n + size > len(self.symbols):
            grown = np.full(max(2 * len(self.symbols), n + size), self._idle_symbol(), dtype=np.int8)
            grown[:n] = self.symbols[:n]
            self.symbols = grown
        self.symbols[n:n + size] = symbols
        self.line_bits = n + size
        self._follow(n)

    def _follow(self, first):
        """The line check on the symbols sent since the last: two-level PRBS7, or 3b2s of PRBS7 at
        either pair phase. While one of them has held for a period the others are left behind, and
        they catch up over the last CATCH_UP symbols once it breaks."""
        leader = self.line_mode
        broke = False
        if leader[0] != "two_level":
            broke |= self._feed_coded(0) if leader == ("coded", 0) else False
            broke |= self._feed_coded(1) if leader == ("coded", 1) else False
        else:
            broke |= self._feed_two_level()
        if leader[0] is not None and not broke and self.line_mode == leader:
            self._settle_phase()
            return

        # no leader, or it broke: every follower takes the recent symbols
        for name in ("two_level", 0, 1):
            behind = self.line_bits - CATCH_UP - self.fed[name]
            if behind > 0:
                skip = behind + (behind & 1 if name != "two_level" else 0)
                self.fed[name] += skip
                if name == "two_level":
                    self.two_level = Prbs7Follower()
                else:
                    self.coded[name] = Prbs7Follower()
            if name == "two_level":
                self._feed_two_level()
            else:
                self._feed_coded(name)
        self._settle_phase()

    def _feed_two_level(self):
        start = self.fed["two_level"]
        symbols = self.symbols[start:self.line_bits]
        self.fed["two_level"] = self.line_bits
        before = self.two_level.locked
        slips = self.two_level.feed(np.where(symbols == ternary.MID, -1, symbols // 2))
        return bool(slips) or (before and not self.two_level.locked)

    def _feed_coded(self, phase):
        follower = self.coded[phase]
        start = self.fed[phase]
        stop = start + 2 * ((self.line_bits - start) // 2)
        if stop <= start:
            return False
        pairs = self.symbols[start:stop]
        bits, _ = ternary.decode(pairs)
        invalid = (pairs[0::2] == ternary.LOW) & (pairs[1::2] == ternary.LOW)
        confirmed = follower.confirmed
        fed_before = follower.count
        slips = follower.feed(bits)
        self.fed[phase] = stop
        # a break of the confirmed 3b2s stream is the line's own error
        if confirmed:
            self.invalid_pairs += int(np.count_nonzero(invalid))
            for bit in slips:
                self.slips.append(start + 2 * ((bit - fed_before) // 3))
                self.line_errors += 1
        return bool(slips) or (confirmed and not follower.locked)

    def _settle_phase(self):
        """Where the line has followed its steady stream since, and that stream's phase q: symbol n
        is CODED[(n + q) % 254], or 2 PRBS7 over two periods, from symbol steady_symbol on."""
        kind, phase = self.line_mode
        if kind == "coded":
            follower = self.coded[phase]
            origin = self.fed[phase] - 2 * (follower.count // 3)
            shift = (2 * ((INVERSE_THREE * follower.phase) % PATTERN_BITS) - origin) % CODED_SYMBOLS
            steady = origin + 2 * (follower.steady_from // 3 + 1)
        elif kind == "two_level":
            follower = self.two_level
            origin = self.fed["two_level"] - follower.count
            shift = (follower.phase - origin) % PATTERN_BITS
            steady = origin + follower.steady_from
        else:
            self.steady = None
            return
        self.steady = (kind, shift, steady)
        if self.neighbour_shift != shift:
            self.neighbour_shift = shift
            self._waves = {}

    def force_low(self, word):
        """Received word `word` reads low on every slicer, as a burst on the line would make it."""
        if word < self.next_word:
            raise CausalityError(f"word {word} is already received")
        self.forced_low.add(int(word))

    @property
    def line_mode(self):
        """('two_level', None), ('coded', pair phase) or (None, None), from the line check."""
        if self.two_level.confirmed:
            return "two_level", None
        for phase, follower in enumerate(self.coded):
            if follower.confirmed:
                return "coded", phase
        return None, None

    @property
    def line_confirmed(self):
        return self.line_mode[0] is not None

    def sent_bits(self):
        return self.symbols[:self.line_bits].copy()

    # the waveform

    def _wave(self, first, last):
        """Noiseless line at grid points first to last (inclusive), symbol n spanning n spu to (n + 1) spu - 1."""
        if first < 0:
            raise ValueError("no waveform before the first symbol")
        if last // self.spu >= self.line_bits:
            raise CausalityError(f"line symbol {last // self.spu} asked for, {self.line_bits} sent")
        size = WAVE_CHUNK * self.spu
        pieces = []
        for chunk in range(first // size, last // size + 1):
            wave = self._chunk(chunk)
            low = max(first - chunk * size, 0)
            high = min(last - chunk * size + 1, size)
            if high > len(wave):
                wave = self._chunk(chunk, refresh=True)
            pieces.append(wave[low:high])
        return np.concatenate(pieces)

    def _chunk(self, chunk, refresh=False):
        wave = self._waves.get(chunk)
        end = min((chunk + 1) * WAVE_CHUNK, self.line_bits)
        if wave is None or refresh and len(wave) < (end - chunk * WAVE_CHUNK) * self.spu:
            lead = self.length + 4
            start = chunk * WAVE_CHUNK - lead
            if start < 0:
                window = np.concatenate([np.full(-start, self._idle_symbol(), dtype=np.int8), self.symbols[:end]])
            else:
                window = self.symbols[start:end]
            wave = self._superpose(window, start)[lead * self.spu:]
            self._waves[chunk] = wave
            for old in [key for key in self._waves if key < chunk - WAVE_CHUNKS_KEPT]:
                del self._waves[old]
        return wave

    def _line_at(self, positions):
        positions = np.asarray(positions, dtype=float)
        steady = self._steady_line_at(positions)
        if steady is not None:
            return steady
        low = np.floor(positions).astype(np.int64)
        first, last = int(low.min()), int(low.max()) + 1
        wave = self._wave(first, last)
        fraction = positions - low
        return (1 - fraction) * wave[low - first] + fraction * wave[low + 1 - first]

    def _steady_line_at(self, positions):
        """The line from its periodic form where every symbol the positions depend on is in the steady stream."""
        if self.steady is None:
            return None
        kind, shift, since = self.steady
        if positions.min() / self.spu - self.length - 2 < since or positions.max() / self.spu + 2 >= self.line_bits:
            return None
        wave = self._periodic_wave(kind == "coded")
        shifted = np.mod(positions + shift * self.spu, len(wave))
        low = np.floor(shifted).astype(np.int64)
        fraction = shifted - low
        return (1 - fraction) * wave[low] + fraction * wave[(low + 1) % len(wave)]

    # decisions

    def _decide(self, values, limits, mode, state):
        """Upper and lower decisions of samples in order, and the DFE state after them."""
        upper = (values[:, 0] > limits[:, 0]).astype(np.int64)
        lower = (values[:, 1] > limits[:, 1]).astype(np.int64)
        if mode == PAM3_MODE:
            return upper, lower, state
        if mode == FORCE_PLUS:
            return upper, np.zeros_like(upper), int(upper[-1])
        if mode == FORCE_MINUS:
            return lower, np.zeros_like(lower), int(lower[-1])
        decided = np.zeros_like(upper)
        for j in range(len(upper)):
            state = int(upper[j] if state else lower[j])
            decided[j] = state
        return decided, np.zeros_like(upper), state

    def _samples(self, k, times):
        """Each sample's + and - slicer instants, shape (len(k), 2)."""
        phase = k % 2
        slicers = 2 * phase[:, None] + np.array([0, 1])[None, :]
        return times[:, None] + self.slicer_skew[slicers], slicers

    def receive(self, until, saves=False):
        words = []
        while True:
            w = self.next_word
            last = self.sample_time(8 * w + 7)
            delivery = last + self.word_latency
            if delivery >= until:
                return words
            if not self._driver_pam3(8 * w):
                words += self._nrz_words(w, until, saves)
                continue
            run = self._settled_run(w, until)
            if run:
                words += self._settled_words(w, run, saves)
                continue
            saved = self.save() if saves else None
            value = self._word(w, last)
            self.next_word = w + 1
            words.append((delivery, value, saved) if saves else (delivery, value))

    def _nrz_words(self, w, until, saves):
        """Words from the NRZ plant, which takes over this plant's place in the received stream."""
        nrz = self.nrz
        nrz.next_word, nrz.decision, nrz.latest_sample = w, self.decision, self.latest_sample
        nrz.known_until = self.known_until
        switch = next((start for start, pam3 in self.driver_changes if start > 8 * w and pam3), None)
        run = nrz._settled_run(w, until)
        if switch is not None:
            run = min(run, max(0, (switch - 8 * w) // 8))
        if run:
            words = nrz._settled_words(w, run, saves)
        else:
            saved = self.save() if saves else None
            last = nrz.sample_time(8 * w + 7)
            byte = nrz._word(w, last)
            nrz.next_word = w + 1
            entry = (last + nrz.word_latency, byte)
            words = [entry + (saved,) if saves else entry]
        self.next_word, self.decision, self.latest_sample = nrz.next_word, nrz.decision, nrz.latest_sample
        return words

    def change_codes(self, time, thr, dly, mode):
        if self.nrz is not None:
            self.nrz.latest_sample = self.latest_sample
            self.nrz.change_codes(time, thr, dly, NORMAL if int(mode) == PAM3_MODE else mode)
        super().change_codes(time, thr, dly, mode)

    def advance(self, time):
        super().advance(time)
        if self.nrz is not None:
            self.nrz.advance(time)

    def _settled_run(self, w, until):
        if self.noise:
            return 0
        ui = self.ui
        start = self.sample_time(8 * w)
        if start - 2 * ui < self.timing_settled:
            return 0
        odd = self.delay_knots[1][-1][1]
        last_due = (until - self.word_latency - odd) / ui
        last_known = (self.known_until - self.skew_after - odd) / ui
        last_sent = self.line_bits - 4 - (self.skew_after + odd) / ui
        limit = min(last_due, last_known, last_sent)
        run = max(0, math.ceil((limit - 6) / 8) - w)
        switch = next((start for start, pam3 in self.driver_changes if start > 8 * w and not pam3), None)
        return run if switch is None else min(run, max(0, (switch - 8 * w) // 8))

    def _settled_words(self, w, count, saves):
        ui = self.ui
        k = np.arange(8 * w, 8 * (w + count))
        phase = k % 2
        times = np.where(phase == 0, self.delay_knots[0][-1][1], self.delay_knots[1][-1][1]) + (k - phase) * ui
        instants, slicers = self._samples(k, times)
        values = self._line_at(instants / ui * self.spu)
        # the references may still be settling, which each sample sees at its own instant
        if times[0] < self.dac_settled:
            limits = self._dac_values(slicers, instants) + self.offsets[slicers]
        else:
            limits = (self.dac_map[np.asarray(self.codes[0])] + self.offsets)[slicers]
        mode = self.codes[2]
        above = values > limits
        if mode == NORMAL:
            # each decision picks its slicer by the one before
            plus, minus = above[:, 0].tolist(), above[:, 1].tolist()
            decided = []
            state = self.decision
            for j in range(len(plus)):
                state = plus[j] if state else minus[j]
                decided.append(state)
            upper = np.array(decided, dtype=np.int64).reshape(count, 8)
            lower = np.zeros_like(upper)
        else:
            upper, lower, _ = self._decide(values, limits, mode, self.decision)
            upper, lower = upper.reshape(count, 8), lower.reshape(count, 8)
        packed = ((upper << np.arange(8)).sum(axis=1) | (lower << np.arange(8, 16)).sum(axis=1)).tolist()
        states = [self.decision] + (upper[:, -1].tolist() if mode != PAM3_MODE else [self.decision] * count)

        indices = range(w, w + count)
        for index in self.forced_low.intersection(indices):
            packed[index - w] = 0
        self.received.update(zip(indices, packed))
        lasts = times[7::8]
        deliveries = (lasts + self.word_latency).tolist()
        if saves:
            latests = [self.latest_sample] + (lasts[:-1] + self.skew_after).tolist()
            words = [(delivery, value, (v, state, latest, None))
                     for delivery, value, v, state, latest in zip(deliveries, packed, indices, states, latests)]
        else:
            words = list(zip(deliveries, packed))
        self.decision = int(states[-1])
        self.latest_sample = max(self.latest_sample, float(lasts[-1]) + self.skew_after)
        self.next_word = w + count
        return words

    def _word(self, w, last):
        first = 8 * w
        latest = last + self.skew_after
        if latest > self.known_until:
            raise CausalityError(f"word {w} samples up to {latest:.4g} s, codes known up to {self.known_until:.4g} s")
        self.latest_sample = max(self.latest_sample, latest)
        k = np.arange(first, first + 8)
        times = np.array([self.sample_time(int(i)) for i in k])
        instants, slicers = self._samples(k, times)
        values = self._line_at(instants / self.ui * self.spu)
        if self.noise:
            values = values + self.noise * self.random.standard_normal(values.shape)

        limits = self._dac_values(slicers, instants) + self.offsets[slicers]
        modes = self._modes(times)
        state = self.decision
        if np.all(modes == modes[0]):
            upper, lower, state = self._decide(values, limits, int(modes[0]), state)
        else:
            upper = np.zeros(8, dtype=np.int64)
            lower = np.zeros(8, dtype=np.int64)
            for j in range(8):
                decided_upper, decided_lower, state = self._decide(values[j:j + 1], limits[j:j + 1], int(modes[j]),
                                                                   state)
                upper[j], lower[j] = decided_upper[0], decided_lower[0]
        self.decision = state
        value = 0 if w in self.forced_low else int((upper << np.arange(8)).sum() | (lower << np.arange(8, 16)).sum())
        self.received[w] = value
        return value

    def _dac_values(self, slicers, times):
        """Each reference at its own time, as _dac_value gives it for one."""
        values = np.empty(times.shape)
        for slicer in range(4):
            mask = slicers == slicer
            if not mask.any():
                continue
            at = times[mask]
            segments = self.dac_segments[slicer]
            start_time, start, target = segments[0]
            chosen = np.zeros(at.shape, dtype=np.int64)
            for index, segment in enumerate(segments):
                chosen = np.where(at >= segment[0], index, chosen)
            table = np.array(segments)
            began, begun, aim = table[chosen, 0], table[chosen, 1], table[chosen, 2]
            elapsed = np.maximum(at - began, 0.0)
            values[mask] = np.where(at <= began, begun, aim + (begun - aim) * np.exp(-elapsed / self.tau))
        return values

    def _modes(self, times):
        modes = np.full(times.shape, self.mode_changes[0][1], dtype=np.int64)
        for start, mode in self.mode_changes:
            modes = np.where(times >= start, mode, modes)
        return modes

    # the settled stream, for the reference rule

    def pam3_values(self, dly_code, coded=True):
        """Each slicer's input over one period of the line's steady PRBS7 at a settled delay code.

        coded selects 3b2s (254 symbols, pattern bit 0 in symbol 0) or the two-level lock stream
        (high for a 1, two periods), while the neighbours send 3b2s. Returns (values, symbols), with
        values[k, 0] at the + slicer and values[k, 1] at the - slicer of sample k's phase, each at
        its own instant.
        """
        if not 0 <= dly_code < DELAY_CODES:
            raise ValueError(f"delay code {dly_code} outside 0 to {DELAY_CODES - 1}")
        key = ("pam3", int(dly_code), bool(coded))
        if key not in self._values:
            symbols = self._steady_symbols(coded)
            period = len(symbols)
            wave = self._periodic_wave(coded)
            k = np.arange(period)
            phase = k % 2
            base = self.instants[phase, dly_code] + (k - phase) * self.ui
            instants, _ = self._samples(k, base)
            positions = np.mod(instants / self.ui * self.spu, period * self.spu)
            low = np.floor(positions).astype(np.int64)
            fraction = positions - low
            extended = np.concatenate([wave, wave[:1]])
            self._values[key] = ((1 - fraction) * extended[low] + fraction * extended[low + 1], symbols.copy())
        return self._values[key]

    def _periodic_wave(self, coded):
        key = ("pam3 wave", bool(coded))
        if key not in self._values:
            symbols = self._steady_symbols(coded)
            period = len(symbols)
            repeats = 2 + (self.length + 8) // period
            self._values[key] = self._superpose(np.tile(symbols, repeats), 0, 0)[(repeats - 1) * period * self.spu:]
        return self._values[key]

    @staticmethod
    def _steady_symbols(coded):
        return CODED.copy() if coded else np.resize(2 * PATTERN, CODED_SYMBOLS).astype(np.int8)

    def steady_symbols(self, thr_codes, dly_code, coded=True):
        """Upper and lower decisions of one period of the steady line at settled codes, dfe_mode 3, and
        the symbols sent; the reference rule's oracle in PAM3."""
        values, symbols = self.pam3_values(dly_code, coded)
        k = np.arange(len(symbols))
        slicers = 2 * (k % 2)[:, None] + np.array([0, 1])[None, :]
        decisions = values > self.thresholds(thr_codes)[slicers]
        return decisions[:, 0].astype(np.int8), decisions[:, 1].astype(np.int8), symbols

    # the model

    def _check_streams(self, a, b, a_post, b_post, first):
        """The model's stream check on each run of cycles together with the symbol before it, so that a
        slip at a run's first symbol shows too. An all-zero cycle is tx_data's reset value and is left out."""
        cycles = np.stack([a, b, a_post, b_post]).reshape(4, -1, 8)
        zero = ~cycles.any(axis=(0, 2))
        index = 0
        while index < cycles.shape[1]:
            if zero[index]:
                self.last_cycle = None
                index += 1
                continue
            stop = index + 1
            while stop < cycles.shape[1] and not zero[stop]:
                stop += 1
            streams = cycles[:, index:stop, :].reshape(4, -1)
            if self.last_cycle is not None:
                streams = np.concatenate([self.last_cycle, streams], axis=1)
            try:
                pam3mer.symbols_from_streams(*streams)
            except ValueError as error:
                raise StreamError(f"driver streams from symbol {first + 8 * index}: {error}") from None
            self.last_cycle = streams[:, -1:]
            index = stop

    def _neighbour_symbols(self, first, count, shift=None):
        """The neighbours' 3b2s, each its own phase after the victim's steady stream, as in Plant."""
        shift = self.neighbour_shift if shift is None else shift
        return [CODED[(np.arange(first, first + count) + shift + phase) % CODED_SYMBOLS]
                for phase in self.neighbour_phases]

    def _superpose(self, symbols, first=0, shift=None):
        """The model's line for symbols that start at line symbol `first`, the neighbours sending 3b2s PRBS7."""
        symbols = np.asarray(symbols, dtype=np.int8)
        return pam3mer.pam3_superpose(self.characterisation, symbols,
                                      self._neighbour_symbols(first, len(symbols), shift), 0, len(symbols) * self.spu)

def plant_for(characterisation, **options):
    """A PAM3 plant where the characterisation has a pam3 section, the NRZ plant otherwise."""
    if getattr(characterisation, "pam3", None) is not None:
        return Pam3Plant(characterisation, **options)
    return Plant(characterisation, **options)
