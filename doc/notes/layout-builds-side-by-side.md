# Layout builds side by side

## Symptom

In the clean-clone `.ci/run` of commit 1202094 (2026-12-21), the planted fault fast_switch_phase_drawn failed its build, which is no catch, and signoff/essrx.toml ended SIGNOFF FAIL. The build log shows KLayout stopping in the kit's PCell library: "FileNotFoundError: [Errno 2] No such file or directory: '/tmp/bondpad_code_pre.py'", then "PCell nmos ... not made". The other three faults passed.

## Cause

With the model, three faults of signoff/essrx.toml rebuild the TIA layout (`make layout`), and signoff runs them side by side. On loading, the kit's PCell library writes a preprocessed copy of each module to the temporary folder under a fixed name (tempfile.gettempdir(), then NAME_pre.py), imports it and deletes it. Two KLayout processes that start together write and delete the same file, so one of them finds it gone.

## Fix

The Makefile runs KLayout with TMPDIR set to build/tmp of its own tree, so each copy of the project preprocesses into its own folder. Three copies of the project ran `make layout` at the same moment without an error afterwards (2026-12-21).
