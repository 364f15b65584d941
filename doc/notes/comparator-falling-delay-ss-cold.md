# Comparator falling delay at ss_cold

After the headroom fix (input pair w=12u l=0.25u, PMOS mirror w=32u l=0.3u) the falling output
took 0.49 ns at 500 mV overdrive at ss_cold with the input common mode at vdda - 0.40 V, against
0.4 ns (comp_tran_final.sp through final.sh, corner ss_cold). The rising output took 0.31 ns.

For a falling output the second-stage output starts near vdda and must slew about 0.53 V down to
the first inverter threshold. At ss_cold the constant-gm reference gives only 14.8 uA per unit,
and the wider mirror added drain capacitance, so this slew took 0.21 ns of the total.

The second-stage tail is now 16 units and the mirror is 0.2u long. The falling delay at 500 mV is
0.37 ns at ss_cold and the rising delay 0.27 ns. The mirror keeps 55 mV of headroom on XM3.

The deck comp_tran_final.sp and its script final.sh were not kept, so these delays come from runs that cannot be repeated from the repository.
