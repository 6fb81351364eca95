"""Behavioural model of the WACOD trim search and of the rejection that it leaves."""
import cmath
import dataclasses
import math

CODES = 64
BITS = 6
MIDSCALE = 32
OFFSET_BOUND_V = 0.1e-3          # comparator offset row, either sign
NOISE_SIGMAS = 3.0


@dataclasses.dataclass(frozen=True)
class Parameters:
    midscale: complex             # fundamental at the sense node at code 32, volts
    steps: tuple                  # change at the sense node as bit k goes from 0 to 1, volts
    device_fundamental: float     # one device's fundamental at the sense node, volts
    detector_gain: float          # detector output per volt at the sense node along its drive
    drive_lead: float             # drive's lead on the residual's axis, radians
    detector_constant: float      # 2f and 3f feedthrough and offset, volts at the detector output
    settling_left: float          # part of a code change still at the detector output at the decision, signed
    comparator_offset: float      # systematic, volts at the detector output
    noise_rms: float              # detector and preamps at the decision, volts
    output_gain: complex          # output fundamental per volt at the sense node
    output_constant: complex      # output fundamental that the sense node does not explain
    output_second: float          # output amplitude at 2 fin, volts

    def __post_init__(self):
        if len(self.steps) != BITS:
            raise ValueError(f"{len(self.steps)} bit steps, not {BITS}")
        numbers = [self.midscale, *self.steps, self.output_gain, self.output_constant]
        numbers += [self.device_fundamental, self.detector_gain, self.drive_lead, self.detector_constant,
                    self.settling_left, self.comparator_offset, self.noise_rms, self.output_second]
        if not all(cmath.isfinite(complex(number)) for number in numbers):
            raise ValueError("a parameter is NaN or infinite")
        if abs(sum(self.steps)) == 0:
            raise ValueError("the DAC steps cancel, so no code moves the residual")
        for name in ("device_fundamental", "detector_gain", "output_second"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)}")
        if not -1 < self.settling_left < 1:
            raise ValueError(f"settling_left must lie between -1 and 1, got {self.settling_left}")
        if self.noise_rms < 0:
            raise ValueError(f"noise_rms must not be negative, got {self.noise_rms}")


# RESIDUAL

def bits(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"code {code!r} is not an integer in 0..{CODES - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def residual(p, code):
    """Fundamental at the sense node: mid-scale plus the step of each bit that differs from it."""
    change = sum((now - mid) * step for now, mid, step in zip(bits(code), bits(MIDSCALE), p.steps))
    return p.midscale + change


def axis(p):
    """Unit phasor along which the residual moves as the code rises end to end."""
    travel = sum(p.steps)
    return travel / abs(travel)


def step_volts(p):
    return abs(sum(p.steps)) / (CODES - 1)


def in_phase(p, code):
    """Residual along the code's axis: negative below the null, positive above it."""
    return (residual(p, code) * axis(p).conjugate()).real


# DETECTOR AND COMPARATOR

def detector_output(p, code):
    """Positive while the code lies below the null, as the comparator reads it."""
    drive = axis(p) * cmath.exp(1j * p.drive_lead)
    return -p.detector_gain * (residual(p, code) * drive.conjugate()).real + p.detector_constant


def keeps_bit(p, code, previous, extra):
    """comp at a decision: the output left over from the previous code, plus offsets."""
    now = detector_output(p, code)
    seen = now + p.settling_left * (detector_output(p, previous) - now)
    return seen + p.comparator_offset + extra > 0


# SEARCH

@dataclasses.dataclass(frozen=True)
class Search:
    code: int
    clocks: int                   # valid edges from the reset release until done
    trials: tuple                 # code held at each decision


def search(p, extra=0.0):
    """The SAR of rtl/wacod_sar.sv, one valid edge at a time.

    The first edge after the release only arms it. Each later edge keeps or clears the bit under
    test, sets the next one and, with bit 0, raises done.
    """
    code, trial, previous = MIDSCALE, MIDSCALE, MIDSCALE
    clocks, trials = 1, []
    while True:
        clocks += 1
        trials.append(code)
        keep = keeps_bit(p, code, previous, extra)
        previous = code
        code = (code if keep else code & ~trial) | (trial >> 1)
        trial >>= 1
        if trial == 0:
            return Search(code, clocks, tuple(trials))


def best_code(p):
    return min(range(CODES), key=lambda code: abs(residual(p, code)))


def offset_cases(p):
    """Offsets added at every decision: the row's bound in both signs, alone and with 3 sigma of
    noise. Offset and noise are independent, so they add as a root sum square."""
    random = math.hypot(OFFSET_BOUND_V, NOISE_SIGMAS * p.noise_rms)
    cases = {"offset_high": OFFSET_BOUND_V, "offset_low": -OFFSET_BOUND_V}
    with_noise = {"random_high": random, "random_low": -random}
    return cases, with_noise


# OUTPUT

def output_fundamental(p, code):
    return p.output_gain * residual(p, code) + p.output_constant


def rejection_db(p, code):
    """Output at 2 fin over the output fundamental left at a code."""
    fundamental = abs(output_fundamental(p, code))
    if fundamental == 0:
        raise ValueError(f"no fundamental left at code {code}, so rejection is unbounded")
    return 20 * math.log10(p.output_second / fundamental)


def leftover(p, code):
    """In-phase residual at a code, in per cent of a device's fundamental and in steps."""
    volts = in_phase(p, code)
    return 100 * volts / p.device_fundamental, volts / step_volts(p)


# IDEAL DAC

def ideal(null_code, step=1e-4, quadrature=0.0):
    """Binary steps along one axis, with the in-phase residual changing sign just above null_code."""
    bits(null_code)
    steps = tuple(step * 2 ** bit for bit in range(BITS))
    midscale = step * (MIDSCALE - null_code - 0.5) + 1j * quadrature
    return Parameters(midscale=midscale, steps=steps, device_fundamental=50 * step, detector_gain=1.0,
                      drive_lead=0.0, detector_constant=0.0, settling_left=0.0, comparator_offset=0.0,
                      noise_rms=0.0, output_gain=1.0, output_constant=0.0, output_second=1e3 * step)
