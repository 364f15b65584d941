# Post-amplifier gain spread beyond 10%

With degenerated stages the gain at 10 MHz in the whole channel is 14.2% below tt at ss_hot, 12.4% below at ss_cold and 14.9% above at ff_cold (copies of the ac_fast deck at the four corners). The aim was 10%.

The degeneration loop gain (gm times half the degeneration resistance) is only about 0.6 in stage one and 1.0 in stage two at tt, so about half of the reference's gm error (-10.6% at ss_hot, +10.7% at ff_cold per stage) still reaches each stage. A larger loop gain needs more gm at the same load drop. The branch current is fixed by the output common mode window, and the stage-one drop is fixed by the stage-two tail headroom at ss_hot (40 mV left), so only width is left. A trial with 84u and 72u pairs raised the gain to 4.52 at tt but spread it further (-15.2% at ss_hot, +16.1% at ff_cold) and cut the ss_hot bandwidth to 309 MHz, because the wider pairs move deeper into weak inversion, where gm tracks the reference worse.

Not fixed. The spread that remains leaves every channel row met at every corner. A closer match needs a bias reference whose gm times the load unit holds within a few percent, or a third stage with the gain split three ways.
