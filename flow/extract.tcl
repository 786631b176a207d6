read_db $::env(RESULTS)/6_final.odb

# The kit's rules are nominal only. The corner scales their capacitance by the spread of the
# kit's magic rule sets, about 12% either way on this block.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
adjust_rc -cc_factor $::env(CAP_SCALE) -gndc_factor $::env(CAP_SCALE)
write_spef $::env(RESULTS)/7_$::env(CORNER).spef
