* mode pins, static for the whole run: pd low, fast from fast_mode (0 or 1)
vpd_s pd_s 0 0
rpd pd_s pd 50
vfast_s fast_s 0 {fast_mode*vdd}
rfast fast_s fast 50
