import math
from dataclasses import dataclass, field

import numpy as np

BITS = 6
LIMIT_MV = 25.0
DRAWS = 200
SEED = 1000
SETTLE_NS = 40.0
PERIOD_NS = 50.0


class SearchError(ValueError):
    pass


@dataclass
class Dac:
    # output levels in mV against code 0 with sign 0, calibration mode, lo running
    zero: dict                  # sign -> level at magnitude 0
    bits: dict                  # sign -> six steps, bit 0 first
    half: dict                  # sign -> step of the half unit at done

    def check(self):
        for sign in (0, 1):
            values = [self.zero.get(sign), self.half.get(sign)] + list(self.bits.get(sign, []))
            if len(values) != BITS + 2 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                raise SearchError(f"dac levels for sign {sign} are missing or not finite")
        return self

    def level(self, sign, magnitude, half=False):
        total = self.zero[sign] - self.zero[0]
        for bit in range(BITS):
            if magnitude >> bit & 1:
                total += self.bits[sign][bit]
        if half:
            total += self.half[sign]
        return total


@dataclass
class Settling:
    tau_ns: float               # calibration loop, R_F C_F2 plus the loop's own response
    tail: float                 # share of each step that the C_F tracking current takes off the output
    tail_ns: float              # R_T C_F

    def check(self):
        for name, value in vars(self).items():
            if not (math.isfinite(value) and value >= 0):
                raise SearchError(f"settling parameter {name} = {value!r} is not a number at or above 0")
        if self.tau_ns <= 0 or self.tail_ns <= 0:
            raise SearchError("settling time constants must be positive")
        return self


@dataclass
class Draw:
    offset_mv: float            # untrimmed output offset, lo running
    trip_mv: float              # comparator trip point at the input
    shift_mv: float             # output shift from calibration to receive
    noise_mv: float = 0.0       # comparator noise, rms a decision
    seed: int = 0


@dataclass
class Result:
    sign: int
    magnitude: int
    residual_mv: float
    levels: list = field(default_factory=list)

    @property
    def code(self):
        return -self.magnitude if self.sign else self.magnitude

    @property
    def label(self):
        # sign and magnitude, so that code 0 still shows which sign the search took
        return f"{'-' if self.sign else '+'}{self.magnitude}"


def run(draw, dac, settling, rng=None):
    # The sign is taken at code 0 first, then the magnitude MSB first: each trial sets its bit, and the
    # bit is kept when the comparator still reads the sign. The half unit switches on at done.
    # the decisions' noise has a stream of its own, apart from the draw's parameters
    rng = np.random.default_rng((draw.seed, 1)) if rng is None else rng
    steps = []                  # (time, size) of each output step, for the tracking tail
    now = 0.0
    target = draw.offset_mv
    output = target

    def decide(level):
        noise = rng.normal(0.0, draw.noise_mv) if draw.noise_mv > 0 else 0.0
        return 1 if level > draw.trip_mv + noise else 0

    sign = decide(output)
    levels = [output]
    magnitude = 0
    for bit in reversed(range(BITS)):
        trial = magnitude | 1 << bit
        new = draw.offset_mv + dac.level(sign, trial)
        now += PERIOD_NS
        start = now - SETTLE_NS
        steps.append((start, new - target))
        fast = (new - output) * math.exp(-SETTLE_NS / settling.tau_ns)
        lag = sum(size * settling.tail * math.exp(-(now - when) / settling.tail_ns) for when, size in steps)
        at_strobe = new - fast - lag
        levels.append(at_strobe)
        if decide(at_strobe) == sign:
            magnitude = trial
        target = new
        output = at_strobe

    final = draw.offset_mv + dac.level(sign, magnitude, half=True) + draw.shift_mv
    return Result(sign=sign, magnitude=magnitude, residual_mv=final, levels=levels)


@dataclass
class Spread:
    mean: float
    sigma: float

    @classmethod
    def of(cls, values, name):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
            raise SearchError(f"{name}: needs two or more finite values")
        return cls(float(np.mean(values)), float(np.std(values, ddof=1)))


def draws(offset, trip, shift, noise_mv, count=DRAWS, seed=SEED):
    result = []
    for index in range(count):
        rng = np.random.default_rng(seed + index)
        result.append(Draw(
            offset_mv=rng.normal(offset.mean, offset.sigma),
            trip_mv=rng.normal(trip.mean, trip.sigma),
            shift_mv=rng.normal(shift.mean, shift.sigma),
            noise_mv=noise_mv,
            seed=seed + index,
        ))
    return result


def yield_run(population, dac, settling, limit_mv=LIMIT_MV):
    dac.check()
    settling.check()
    if not population:
        raise SearchError("no draws")
    misses = []
    results = []
    for draw in population:
        result = run(draw, dac, settling)
        results.append(result)
        if not abs(result.residual_mv) <= limit_mv:
            misses.append((draw, result))
    return 100.0 * (len(population) - len(misses)) / len(population), misses, results


def miss_line(draw, result):
    # no "name = value" here, so that signoff reads no figure from a miss
    return (f"model miss: seed {draw.seed}, offset {draw.offset_mv:.3f} mV, trip {draw.trip_mv:.3f} mV, "
            f"shift {draw.shift_mv:.4f} mV, code {result.label}, residual {result.residual_mv:.3f} mV")


def print_misses(misses):
    for draw, result in misses:
        print(miss_line(draw, result))
