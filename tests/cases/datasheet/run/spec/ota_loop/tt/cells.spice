* The cells of bench ota_loop
* recovery_ota, extracted by Magic
* divider
