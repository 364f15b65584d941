# Block fits of the model lost their AC operating point under KLU

## Symptom

In the first model bench run at tt (`signoff sim signoff/essrx.toml model --corner tt`, 2026-12-21, TIA core extracted), the post-amplifier deck printed its operating point (branch common mode 0.880 V) and then stopped at each `ac` with "doAnalyses: Too many iterations without convergence". The comparator deck did the same in its `ac` after its DC sweep had run. The TIA deck, which holds the whole input network, ran.

## Cause

The essrx configuration names KLU in its `[spice] options`, and the model bench's decks take them from $SIGNOFF_HEADER. The `op` command converged after dynamic gmin stepping, but the operating point that `ac` computes for itself failed, with or without a preceding `op`, with `itl1=1000` and with `gmin=1e-15`. The same deck with `option sparse` ran.

## Fix

The post-amplifier and comparator decks of the model bench (benches/model) set `option sparse` in their control section. The comparator's AC run is made 5 mV away from its trip point, where its output stages rest at a rail. With these, every locked corner converges (model bench at tt, ss_hot, ss_cold and ff_cold, 2026-12-21). The TIA deck and the channel decks keep KLU, as the configuration chose it for the cold slow corners.
