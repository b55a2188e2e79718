* The cells of bench pulses
* INPUT
xinput drain gate vss vss sg13_lv_nmos w=16u l=3u
