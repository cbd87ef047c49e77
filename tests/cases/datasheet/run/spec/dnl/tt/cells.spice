* The cells of bench dnl
* output_stage, extracted by Magic
* divider
