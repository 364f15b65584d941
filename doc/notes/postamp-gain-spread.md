# Post-amplifier gain spread beyond 10%

With degenerated stages the gain at 10 MHz in the whole channel is 14.2% below tt at ss_hot, 12.4% below at ss_cold and 14.9% above at ff_cold (copies of the ac_fast deck at the four corners). The aim was 10%.

The degeneration loop gain (gm times half the degeneration resistance) is only about 0.6 in stage one and 1.0 in stage two at tt, so about half of the reference's gm error (-10.6% at ss_hot, +10.7% at ff_cold per stage) still reaches each stage. A larger loop gain needs more gm at the same load drop. The branch current is fixed by the output common mode window, and the stage-one drop is fixed by the stage-two tail headroom at ss_hot (40 mV left), so only width is left. A trial with 84u and 72u pairs raised the gain to 4.52 at tt but spread it further (-15.2% at ss_hot, +16.1% at ff_cold) and cut the ss_hot bandwidth to 309 MHz, because the wider pairs move deeper into weak inversion, where gm tracks the reference worse.

Not fixed. The spread that remains leaves every channel row met at every corner. A closer match needs a bias reference whose gm times the load unit holds within a few percent, or a third stage with the gain split three ways.

## Gain of the current cells over every corner

The pole jig (`signoff sim benches/sweeps.toml jig_postamp_poles --corner CORNER` at the locked corners and `signoff sim benches/jigs/tia_jigs.toml jig_postamp_poles --corner CORNER` at the crossed ones, commit 17ea10f, 2026-12-21, every block as a schematic) gives the gain of each stage at 10 MHz in the whole channel. The post-amplifier's cells have not changed since the branch loads were lengthened (commit be0bab7).

| Corner | Stage one | Stage two | Gain | Change from tt | Stage-one pole (MHz) | Stage-two pole (MHz) |
|---|---|---|---|---|---|---|
| tt | 2.559 | 1.848 | 4.73 | | 609 | 1118 |
| ss_hot | 2.283 | 1.736 | 3.96 | -16.2% | 580 | 1005 |
| ss_cold | 2.459 | 1.708 | 4.20 | -11.2% | 528 | 1118 |
| ff_cold | 2.859 | 1.963 | 5.61 | +18.7% | 640 | 1231 |
| ss_hot_bcs | 2.239 | 1.710 | 3.83 | -19.1% | 691 | 1234 |
| ss_cold_bcs | 2.422 | 1.674 | 4.05 | -14.3% | 633 | 1378 |
| ff_hot_low | 2.145 | 1.799 | 3.86 | -18.4% | 689 | 990 |
| ff_cold_wcs | 2.926 | 2.007 | 5.87 | +24.2% | 534 | 1001 |
| sf_cold_low | 2.507 | 1.728 | 4.33 | -8.4% | 637 | 1365 |

The gain spreads from -19.1% to +24.2% about tt, so the aim of 10% is still missed, and the stage-one pole stays between 0.53 and 0.69 GHz against the aim of 1.3 GHz. Every channel row is met at every corner with this spread.
