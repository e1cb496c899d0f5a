import heapq
import json
import os
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

import regmap
from overtia.lanes import LANES, WORD_BITS, Group, first_order_parameters, read_figures
from overtia.parameters import read_parameters

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "rtl" / "overtia_pkg.sv"
FIGURES = ROOT / "tests" / "cases" / "logic_tt.json"

CYCLE_PS = 500
WORD_PS = 1000
READ_DELAY_PS = 125
# Word clock edges are put on a grid, so lanes whose edges fall close together share one simulator wake-up;
# the grid is offset from the 2 GHz edges to keep the two domains' edges apart.
EDGE_GRID_PS = 125
EDGE_GRID_OFFSET_PS = 31
WORD_HIGH_PS = 400
RESET_WORDS = 8

STEP_WORDS = {"StepReset": "reset", "StepBias": "bias", "StepClockRef": "clock reference",
              "StepSlicer": "slicer search", "StepDeskew": "deskew sweep", "StepAlign": "word alignment",
              "StepData": "data", "StepIdleEntry": "idle entry", "StepIdle": "idle", "StepWake": "wake",
              "StepDcPoint": "dc point", "StepFailed": "failed"}
REASON_WORDS = {"ReasonNone": "none", "ReasonTimeout": "time-out", "ReasonRange": "out of range",
                "ReasonNoEye": "no eye", "ReasonAlign": "alignment"}
SLICER_WORDS = {"SlicerEven": "even", "SlicerOdd": "odd", "SlicerClock": "clock", "SlicerNone": "none"}


def _named(type_name, words):
    return {value: words.get(name, name) for name, value in regmap.read_enum(PACKAGE, type_name).items()}


STEPS = _named("step_e", STEP_WORDS)
REASONS = _named("reason_e", REASON_WORDS)
SLICERS = _named("slicer_e", SLICER_WORDS)
LANE_CLOCK = regmap.read_sized(PACKAGE, "LaneClock")
MIN_EYE_CODES = regmap.read_constants(PACKAGE, "MinEye")["Codes"]
LANE_NONE = regmap.read_sized(PACKAGE, "LaneNone")
CONTROLS = ("tx_mid_o", "tx_oe_o", "clock_run_o", "clock_mid_o", "clock_oe_o", "stby_o", "hold_o", "rx_reset_no")
TIMEOUT_NAMES = {"bias": "Bias", "clock reference": "ClockRef", "slicer search": "Slicer", "deskew sweep": "Deskew",
                 "word alignment": "Align", "idle entry": "IdleEntry", "wake": "Wake"}
OBSERVED = (("controls", 8), ("code_even", 6 * LANES), ("code_odd", 6 * LANES), ("code_clock", 6),
            ("deskew", 7 * LANES), ("tx_bits", 8 * LANES))


class BenchError(Exception):
    pass


def nominal_parameters():
    return first_order_parameters(read_figures(FIGURES))


def case_parameters():
    # a parameter file named in the environment stands in for the nominal figures
    path = os.environ.get("OVERTIA_PARAMETERS")
    return read_parameters(path) if path else nominal_parameters()


def lane_name(lane):
    return "clock lane" if lane == LANE_CLOCK else "no lane" if lane == LANE_NONE else f"lane {lane}"


@dataclass
class Status:
    step: int
    busy: int
    done: int
    failed: int
    refused: int
    reason: int
    fail_step: int
    fail_slicer: int
    fail_lane: int

    def describe(self):
        if self.failed:
            return (f"failed in {STEPS.get(self.fail_step, self.fail_step)}: {REASONS.get(self.reason, self.reason)}, "
                    f"{lane_name(self.fail_lane)}, slicer {SLICERS.get(self.fail_slicer, self.fail_slicer)}")
        return f"step {STEPS.get(self.step, self.step)}, busy {self.busy}, done {self.done}, refused {self.refused}"


def value_of(signal, name):
    # the simulator's bit string is read directly, because building a LogicArray for every read costs more
    # than the rest of the bench
    text = signal._handle.get_signal_val_binstr()
    try:
        return int(text, 2)
    except ValueError:
        raise BenchError(f"{name} is {text} (X or Z) while the model reads it") from None


def split(value, width, count):
    mask = (1 << width) - 1
    return [(value >> (width * lane)) & mask for lane in range(count)]


class Bench:
    """overtia_group in Icarus with the link model answering its receive ports."""

    def __init__(self, dut, group):
        self.dut = dut
        self.group = group
        self.top = dut.u_group
        self.fields = regmap.read_fields(PACKAGE)
        timeouts = regmap.read_constants(PACKAGE, "Timeout")
        missing = [name for name in TIMEOUT_NAMES.values() if name not in timeouts]
        if missing:
            raise BenchError(f"step time-outs missing from the register package: {', '.join(missing)}")
        self.timeouts = {step: timeouts[name] for step, name in TIMEOUT_NAMES.items()}
        self.events = []
        self.order = 0
        self.clock_vector = 0
        self.dead = set()
        self.delivered = [[] for _ in range(LANES)]
        self.changes = []
        self.last_controls = None
        self.last_rise = [0] * LANES
        self.last_codes = None
        self.last_control_codes = None
        self.grid = EDGE_GRID_PS
        self.lane_words = [dut.rx_lane_word[lane] for lane in range(LANES)]
        self.engine_task = None

    # start-up

    async def start(self):
        dut = self.dut
        dut.rst_ni.value = 0
        dut.reg_we_i.value = 0
        dut.reg_re_i.value = 0
        dut.reg_addr_i.value = 0
        dut.reg_wdata_i.value = 0
        dut.tx_data_i.value = 0
        dut.clock_static_i.value = 0
        dut.rx_word_clk_i.value = 0
        for lane in range(LANES):
            self.lane_words[lane].value = 0
        dut.run_clocks.value = 1
        for _ in range(RESET_WORDS):
            await RisingEdge(dut.clk_i)
        await FallingEdge(dut.clk_i)
        dut.rst_ni.value = 1
        await RisingEdge(dut.clk_2g_i)
        self.engine_task = cocotb.start_soon(self.engine())

    def stop(self):
        # the model stops answering, so another bench can train the same design from reset
        if self.engine_task is not None:
            self.engine_task.cancel()
            self.engine_task = None

    # model loop

    async def engine(self):
        now = self.now()
        next_read = now + READ_DELAY_PS
        while True:
            target = next_read
            if self.events and self.events[0][0] < target:
                target = self.events[0][0]
            if target > now:
                await Timer(target - now, "ps")
            now = self.now()
            if now >= next_read:
                self.cycle(next_read - READ_DELAY_PS, now)
                next_read += CYCLE_PS
            clocks = False
            while self.events and self.events[0][0] <= now:
                _, _, kind, lane, value = heapq.heappop(self.events)
                if kind == "word":
                    self.lane_words[lane].value = value
                    continue
                if kind == "rise":
                    self.clock_vector |= 1 << lane
                else:
                    self.clock_vector &= ~(1 << lane)
                clocks = True
            if clocks:
                self.dut.rx_word_clk_i.value = self.clock_vector

    def now(self):
        return int(round(get_sim_time("ps")))

    def schedule(self, time, kind, lane, value=0):
        self.order += 1
        heapq.heappush(self.events, (time, self.order, kind, lane, value))

    def edge_time(self, time):
        # the first grid point at or after the model's edge
        rise = int(round(time * 1e12))
        if self.grid > 1:
            rise = -((EDGE_GRID_OFFSET_PS - rise) // self.grid) * self.grid + EDGE_GRID_OFFSET_PS
        return rise

    def cycle(self, edge_ps, now_ps):
        observed = value_of(self.dut.observe, "an output of overtia_group")
        values = {}
        for name, width in OBSERVED:
            values[name] = observed & ((1 << width) - 1)
            observed >>= width
        controls = tuple((values["controls"] >> bit) & 1 for bit in range(len(CONTROLS)))
        if controls != self.last_controls:
            self.changes.append((now_ps, dict(zip(CONTROLS, controls))))
            self.last_controls = controls
        tx_mid, tx_oe, clock_run, clock_mid, clock_oe, stby, hold, reset_n = controls
        group = self.group
        now = now_ps * 1e-12
        codes = (values["code_even"], values["code_odd"], values["code_clock"], values["deskew"])
        if codes != self.last_codes or controls != self.last_control_codes:
            group.control(now, stby, hold, reset_n, split(codes[0], 6, LANES), split(codes[1], 6, LANES), codes[2],
                          split(codes[3], 7, LANES))
            self.last_codes = codes
            self.last_control_codes = controls
        group.drive(edge_ps * 1e-12, values["tx_bits"], tx_mid, tx_oe, clock_run, clock_mid, clock_oe)
        self.dut.clock_static_i.value = group.clock_static(now)
        for lane, time, word, slot in group.receive():
            if lane in self.dead:
                continue
            # the word goes on the lane's port once the word before it is taken, at that word's falling edge
            rise = self.edge_time(time)
            change = max(now_ps + 1, self.last_rise[lane] + WORD_HIGH_PS)
            if change >= rise:
                raise BenchError(f"lane {lane}: the model's word clock edge at {rise} ps comes too early "
                                 f"(now {now_ps} ps, last edge {self.last_rise[lane]} ps)")
            self.last_rise[lane] = rise
            self.schedule(change, "word", lane, word)
            self.schedule(rise, "rise", lane)
            self.schedule(rise + WORD_HIGH_PS, "fall", lane)
            self.delivered[lane].append((rise, word, slot))

    # register port

    async def read_register(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_i)
        dut.reg_addr_i.value = address
        dut.reg_re_i.value = 1
        await FallingEdge(dut.clk_i)
        dut.reg_re_i.value = 0
        await FallingEdge(dut.clk_i)
        return value_of(dut.reg_rdata_o, f"reg_rdata_o at address {address}")

    async def write_register(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_i)
        dut.reg_addr_i.value = address
        dut.reg_wdata_i.value = data
        dut.reg_we_i.value = 1
        await FallingEdge(dut.clk_i)
        dut.reg_we_i.value = 0

    def field(self, name):
        if name not in self.fields:
            raise BenchError(f"register field {name} is not in the register package")
        return self.fields[name]

    async def read_field(self, name, lane=0):
        field = self.field(name)
        data = await self.read_register(field.address + lane)
        return (data >> field.offset) & ((1 << field.width) - 1)

    async def write_field(self, name, value, lane=0):
        field = self.field(name)
        address = field.address + lane
        data = await self.read_register(address)

        # pulse fields read back as zero and must not be written again by a neighbour's write
        for other in self.fields.values():
            if other.address <= address < other.address + other.count and other.access == "w1":
                data &= ~other.mask()
        data = (data & ~field.mask()) | (value << field.offset)
        await self.write_register(address, data)

    async def status(self):
        data = await self.read_register(self.field("CurrentStep").address)
        names = ("CurrentStep", "Busy", "Done", "Failed", "Refused", "Reason", "FailStep", "FailSlicer", "FailLane")
        values = []
        for name in names:
            field = self.field(name)
            values.append((data >> field.offset) & ((1 << field.width) - 1))
        return Status(*values)

    async def wait_status(self, limit_words, poll_words=128, until=None):
        """Poll status until training is done or failed (or until(status) holds), at most limit_words."""
        waited = 0
        while waited < limit_words:
            await Timer(poll_words * WORD_PS, "ps")
            waited += poll_words
            status = await self.status()
            if until is not None and until(status):
                return status
            if until is None and (status.done or status.failed):
                return status
        return await self.status()

    async def train_from_reset(self, limit_words=20000):
        status = await self.wait_status(limit_words)
        if not status.done:
            raise BenchError(f"training from reset did not finish: {status.describe()}")
        return status

    def widest_runs(self):
        """Each lane's widest error-free run of the last deskew sweep, read from the sequencer itself."""
        # the sweep state rotates one slot a word clock, and lane i sits in slot i - phase
        try:
            widest, phase = self.top.u_sequencer.widest_q, self.top.u_sequencer.phase_q
        except AttributeError as error:
            raise BenchError(f"sequencer's widest runs not found: {error}") from None
        slots = split(value_of(widest, "widest_q"), 7, LANES)
        turn = value_of(phase, "phase_q")
        return [slots[(lane - turn) % LANES] for lane in range(LANES)]

    async def codes(self):
        even = [await self.read_field("CodeEven", lane) for lane in range(LANES)]
        odd = [await self.read_field("CodeOdd", lane) for lane in range(LANES)]
        deskew = [await self.read_field("Deskew", lane) for lane in range(LANES)]
        clock = await self.read_field("CodeClock")
        return even, odd, deskew, clock

    # user data

    async def stream_words(self, words, received, accepted):
        """Offer words on tx_data_i while tx_ready_o is high; log accepted words and every valid rx word."""
        dut = self.dut
        index = 0
        dut.tx_data_i.value = words(index)
        if not value_of(dut.tx_ready_o, "tx_ready_o"):
            await RisingEdge(dut.tx_ready_o)
        while True:
            await RisingEdge(dut.clk_i)
            now = self.now()
            if value_of(dut.tx_ready_o, "tx_ready_o"):
                accepted.append((now, index, words(index)))
                index += 1
            if value_of(dut.rx_valid_o, "rx_valid_o"):
                received.append((now, value_of(dut.rx_data_o, "rx_data_o")))
            await FallingEdge(dut.clk_i)
            dut.tx_data_i.value = words(index)

    # reset test

    def unknown_output_bits(self):
        count = 0
        for name in ("reg_rdata_o", "tx_ready_o", "rx_data_o", "rx_valid_o", "tx_bits_o", "clock_run_o", "tx_mid_o",
                     "tx_oe_o", "clock_mid_o", "clock_oe_o", "stby_o", "hold_o", "rx_reset_no", "code_even_o",
                     "code_odd_o", "code_clock_o", "deskew_o", "deskew_lines_o"):
            text = str(getattr(self.top, name).value)
            count += sum(1 for character in text.lower() if character in "xzuw-")
        return count


def write_figures(name, figures):
    # each case leaves its figures beside its results for tb/run.py
    folder = Path(os.environ.get("OVERTIA_CASE_DIR", "."))
    (folder / f"{name}.figures.json").write_text(json.dumps(figures) + "\n")
