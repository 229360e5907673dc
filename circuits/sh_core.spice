* sh_core
.subckt sh_core vdda vss vinp vinn vrefl out p1 p1e p2 p2e run vbp vcp vcn
xamp vdda vss xp xm out vbp vcp vcn runb ota_sh
xnetwork vss vinp vinn vrefl out xm xp p1 p1e p2 p2e run vdda runb sh_network
.ends sh_core
