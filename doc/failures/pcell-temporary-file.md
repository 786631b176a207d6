# Fault build lost to the kit's PCell library

In a clean-clone CI run of commit fcb88e2 the fault bias_startup_open errored before any row was run: its `make layout` stopped in the kit's PCell library with "No such file or directory: '/tmp/via_stack_code_pre.py'". signoff builds the faults of a configuration at the same time, and the bank's fault was drawing its PCells in the same seconds. The library writes each preprocessed PCell module to one fixed name in the temporary folder and deletes it after loading, so two KLayout runs at once can lose each other's file.

`draw` in `layout/devices.py` now gives every KLayout run a temporary folder of its own through TMPDIR. The drawn cells do not change, and run H built both faults.
