* The cells of bench divider_headroom
* divider
