* The cells of bench power_up
* output_stage, extracted by Magic
* recovery_ota, extracted by Magic
* divider
* level_shifter
* tgate
