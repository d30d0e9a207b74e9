import difflib
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
FOLDER = Path(__file__).resolve().parent

# name, file, the line as the model has it, the line as the test bug changes it, what it does
CASES = [
    ("dac_zero_sign", "model/search.py", "total = self.zero[sign] - self.zero[0]", "total = self.zero[0] - self.zero[sign]",
     "The search counts each sign's code-0 level from the other sign's, so sign 1 starts with its zero\nstep reversed."),
    ("half_unit_sign", "model/bench.py", "return running[:, 0] - half, running[:, 1] - running[:, 0]", "return running[:, 0] + half, running[:, 1] - running[:, 0]",
     "The untrimmed offsets add the half unit that the mismatch draws already carry, where they must\nsubtract it."),
    ("noise_gain_twice", "model/bench.py", "running = ground * noise_gain + (output - ground)", "running = ground * 2 * noise_gain + (output - ground)",
     "The ota's input offset reaches the untrimmed offset with twice the running lo's noise gain."),
    ("mismatch_outp_outn", "model/blocks.py", 'output = np.array([plot.vector(f"v(outp{k})") - plot.vector(f"v(outn{k})")', 'output = np.array([plot.vector(f"v(outn{k})") - plot.vector(f"v(outp{k})")',
     "The mismatch reader takes outn less outp, so every output offset has the wrong sign."),
    ("gbw_doubled", "model/blocks.py", 'figures[f"gbw_{name}_hz"] = low * pole', 'figures[f"gbw_{name}_hz"] = 2 * low * pole',
     "The ota reader reports twice the gain-bandwidth product of each mode."),
    ("noise_bandwidth_doubled", "model/bench.py", "return pair_nv * 1e-9 * math.sqrt(1 / (2 * integration)) * 1e3", "return pair_nv * 1e-9 * math.sqrt(1 / integration) * 1e3",
     "The comparator noise is integrated over 1 / integration, twice the bandwidth of the estimate."),
    ("draw_sigma_doubled", "model/search.py", "offset_mv=rng.normal(offset.mean, offset.sigma),", "offset_mv=rng.normal(offset.mean, 2 * offset.sigma),",
     "The draws take twice the sigma of the untrimmed offsets."),
    ("settling_tau_doubled", "model/bench.py", "tau_ns=(r_f * c_f2 + 1 / (2 * math.pi * fu_cal_hz)) * 1e9,", "tau_ns=2 * (r_f * c_f2 + 1 / (2 * math.pi * fu_cal_hz)) * 1e9,",
     "The calibration loop's settling time constant is doubled."),
    ("shift_sign", "model/bench.py", "return running[:, 0] - half, running[:, 1] - running[:, 0]", "return running[:, 0] - half, running[:, 0] - running[:, 1]",
     "The mode shift is taken from receive to calibration, the wrong way round."),
    ("trip_mean_sign", "model/search.py", "trip_mv=rng.normal(trip.mean, trip.sigma),", "trip_mv=rng.normal(-trip.mean, trip.sigma),",
     "The draws take the latch trip points about the negated mean."),
    ("half_level_sign", "model/blocks.py", "half[sign] = half_level - zero[sign]", "half[sign] = zero[sign] - half_level",
     "The dac reader takes the half unit as code 0 less the half-unit level, the wrong sign."),
    ("search_half_sign", "model/search.py", "total += self.half[sign]", "total -= self.half[sign]",
     "The search subtracts the half unit at done where it must add it."),
    ("dac_scale_inverted", "model/bench.py", "return (1 + held / network.ota_gain) / (1 + noise_gain / network.ota_gain)", "return (1 + noise_gain / network.ota_gain) / (1 + held / network.ota_gain)",
     "The dac steps are scaled from the running lo to the held lo, the inverse of the loop-gain\ncorrection."),
    ("tail_share", "model/bench.py", "tail=z_tail / (r_t + z_tail),", "tail=r_t / (r_t + z_tail),",
     "The tracking tail takes the R_T share of the divider in place of the output impedance's."),
    ("settle_exponent", "model/search.py", "fast = (new - output) * math.exp(-SETTLE_NS / settling.tau_ns)", "fast = (new - output) * math.exp(-SETTLE_NS / (2 * settling.tau_ns))",
     "Each trial settles with twice the calibration loop's time constant in the search itself."),
    ("vcm_from_vg", "model/blocks.py", 'return zero, bits, half, {"vg": float(np.mean(vg)) / 1e3, "vcm": float(np.mean(cm)) / 1e3}', 'return zero, bits, half, {"vg": float(np.mean(vg)) / 1e3, "vcm": float(np.mean(vg)) / 1e3}',
     "The latch and feedback decks get the virtual-ground level as their output common mode."),
    ("latch_read_unchecked", "model/blocks.py", 'f"  if abs(s{k}) < half",', 'f"  if abs(s{k}) < 0",',
     "The latch search no longer refuses a read at which the strongarm outputs have not separated."),
    ("latch_search_reversed", "model/blocks.py", 'f"    let hi{k} = mid{k}",', 'f"    let lo{k} = mid{k}",',
     "A latch read of 1 moves the lower end of the search up, so the search runs away from the trip\npoint."),
    ("gain_offset_kept", "model/blocks.py", "return 20 * math.log10(math.hypot(in_phase / (2 * amplitude), (levels[90] - offset) / amplitude))", "return 20 * math.log10(math.hypot(in_phase / (2 * amplitude), levels[90] / amplitude))",
     "The quadrature gain keeps the output offset, which the 0 and 180 deg runs are there to remove."),
    ("latch_reads_q", "model/blocks.py", 'f"  if s{k} > 0",', 'f"  if v(q{k})[last] > half",',
     "The latch search reads the SR latch's q, which can still hold the previous decision, in place of\nthe strongarm's outputs."),
    ("integration_from_fall", "model/blocks.py", "fall = np.nonzero((common[:-1] > vdd / 2) & (common[1:] <= vdd / 2))[0]", "fall = np.nonzero((common[:-1] > vdd / 4) & (common[1:] <= vdd / 4))[0]",
     "The latch integration ends where the outputs' common mode falls to a quarter of the supply, not\nto half."),
]


def patch(name, path, old, new, why):
    text = (ROOT / path).read_text()
    if text.count(old) != 1:
        raise SystemExit(f"{name}: '{old}' is not in {path} exactly once")
    diff = difflib.unified_diff(text.splitlines(keepends=True), text.replace(old, new).splitlines(keepends=True),
                                f"a/{path}", f"b/{path}", n=3)
    header = textwrap.wrap("Deliberate test bug for the model tests, never a change to the model. "
                           + why.replace("\n", " ") + " Written by make_patches.py beside it.", 100)
    (FOLDER / f"{name}.patch").write_text("\n".join(header) + "\n\n" + "".join(diff))


def main(names):
    for case in CASES:
        if not names or case[0] in names:
            patch(*case)


if __name__ == "__main__":
    main(set(sys.argv[1:]))
