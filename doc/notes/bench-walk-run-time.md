# Run time of the walk bench

With the extracted TIA core and the kit's pad cells in the harness, one walk run took about 9 CPU minutes at tt (`signoff sim signoff/essrx.toml walk noise_fast jitter --corner tt -j 1`, 2026-12-21, 11.8 minutes for the three). Its four transients ran 30 ns each at a fixed 5 ps step, although only the leading edge near 10 ns is timed.

Each transient now stops at 15 ns, 5 ns after the input peak, and lets the step grow to 20 ps away from the edges (`tran 5p 15n 0 20p`). At tt the run took 1.8 CPU minutes (`signoff sim signoff/essrx.toml walk --corner tt`, 2026-12-21, with the core as layout/tia.py of commit 276c75a drew it, before its tracks were respaced), and the four delays moved by at most 1.6 ps (0.59743 ns against 0.59902 ns for 250 uA), so walk_ns went from 0.3212 to 0.3227 ns.
