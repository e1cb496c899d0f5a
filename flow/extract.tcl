foreach library $::env(OVERTIA_LIBS) {
  read_liberty $library
}
read_db $::env(OVERTIA_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(OVERTIA_RCX_RULES)
write_spef $::env(OVERTIA_SPEF)
