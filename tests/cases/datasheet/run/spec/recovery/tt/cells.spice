* The cells of bench recovery
* output_stage, extracted by Magic
* recovery_ota, extracted by Magic
* divider
* level_shifter
* tgate
