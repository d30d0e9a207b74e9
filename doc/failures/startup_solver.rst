Start-up solver stop at slow MOS with best-case passives
=========================================================

At ss, 1.08 V, -40 C with bcs passives the startup bench stopped with "timestep too small" at node rfp, 6.16 us into the 10 us supply ramp, with the supply at 0.665 V and the outputs 6 to 9 mV apart, so it gave no figure there. A larger gmin changed nothing. The deck had used gear integration, after the kit's MOS runs were seen to stop less often with it. It now uses trapezoidal integration at the same ``reltol=1e-4`` and step limits, and measures the same thing, the time from the end of the ramp until the bias node and the output common mode have settled. At that crossing it runs through and reads 0 us, as it does at the other three crossings and at the four corners (startup bench through ``signoff/crossed/crossed.toml``, extracted core, under a CPU-minute a run).
