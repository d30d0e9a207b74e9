Gain model with an averaged switch resistance
=============================================

The first cut of the model's gain part summed the commutation over the LO harmonics, with the series resistance of the switch pair averaged over each period and weighted by the share of the RF current that it steered. At slow_cold the switch gates leave 15.5 % of each period with neither switch conducting, so the averaged resistance came to 60 ohm against 47.4 ohm fully on, and the model read 21.18 dB against 21.82 dB on the transistors, 0.64 dB apart against the 0.5 dB of ``model_gain``. Through the gaps the RF current is held on the RF node's capacitance and released when the next switch closes, so it is not lost in a series resistance. The gain part now solves one side of the quad over one LO period, with each switch's conductance read from its gate waveform, rf_cap and the RF node's capacitance, and takes the periodic state. The same block runs then give 21.92 dB, 0.10 dB from the transistors. Both figures come from ``signoff sim signoff/tune_null.toml model --corner slow_cold`` (extracted quad and OTA, the other cells schematic).
