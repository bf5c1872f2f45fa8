"""Comparator part of the converter model: input-referred noise and offset.

Both are referred to the comparator's own input, the differential top-plate voltage. The
noise is an estimate from .noise on the preamp with the latch in reset (benches/comp_noise.sp),
because ngspice has no periodic noise analysis. It is drawn afresh for every decision. The
offset is the systematic offset of the run's corner (benches/comp_offset.sp, no mismatch)
plus a random part drawn once per converter.
"""

from dataclasses import dataclass

# sigma of offset_mv in the 30-sample mismatch run of benches/comp_offset.sp at tt with the
# drawn preamplifier and latch extracted, in the normal mode (-6.54 to +6.28 mV at mean plus and
# minus three sigma), typed in because a corner run has no mismatch
OFFSET_SIGMA = 2.14e-3

NOISE_NAMES = ("input_noise_uv",)
OFFSET_NAMES = ("offset_mv",)


@dataclass
class Comparator:
    noise: float
    offset: float
    offset_sigma: float = OFFSET_SIGMA

    @classmethod
    def from_figures(cls, noise_figures, offset_figures):
        noise = noise_figures["input_noise_uv"] * 1e-6
        if noise <= 0:
            raise ValueError(f"comparator noise must be positive, got {noise} V")
        return cls(noise=noise, offset=offset_figures["offset_mv"] * 1e-3)
