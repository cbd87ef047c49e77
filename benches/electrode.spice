* ELECTRODE
* vsense reads the electrode current, positive out of ELEC.
vsense elec elec_s 0
relec elec_s elec_m 5.6k
celec elec_m vmid 100n
