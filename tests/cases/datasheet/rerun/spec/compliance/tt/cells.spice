* The cells of bench compliance
* output_stage, extracted by Magic
* divider
