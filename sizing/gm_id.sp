gm/Id sweep of sg13_lv_nmos and sg13_lv_pmos
.lib cornerMOSlv.lib mos_tt
.temp 27

* BIAS
* Both devices sit at |Vds| = 0.6 V with the bulk on the source, 1 um wide with one finger.
vgn gn 0 0
vdn dn 0 0.6
vdd vdd 0 1.2
egp gp 0 vdd gn 1
vdp dp 0 0.6

* NMOS AT FOUR LENGTHS
xn013 dn gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xn030 dn gn 0 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xn050 dn gn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xn100 dn gn 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

* PMOS AT FOUR LENGTHS
xp013 dp gp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xp030 dp gp vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1
xp050 dp gp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
xp100 dp gp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6

* SAVED OPERATING POINTS
save @n.xn013.nsg13_lv_nmos[ids] @n.xn013.nsg13_lv_nmos[gm] @n.xn013.nsg13_lv_nmos[gds] @n.xn013.nsg13_lv_nmos[cgg] @n.xn013.nsg13_lv_nmos[cgsol] @n.xn013.nsg13_lv_nmos[cgdol]
save @n.xn030.nsg13_lv_nmos[ids] @n.xn030.nsg13_lv_nmos[gm] @n.xn030.nsg13_lv_nmos[gds] @n.xn030.nsg13_lv_nmos[cgg] @n.xn030.nsg13_lv_nmos[cgsol] @n.xn030.nsg13_lv_nmos[cgdol]
save @n.xn050.nsg13_lv_nmos[ids] @n.xn050.nsg13_lv_nmos[gm] @n.xn050.nsg13_lv_nmos[gds] @n.xn050.nsg13_lv_nmos[cgg] @n.xn050.nsg13_lv_nmos[cgsol] @n.xn050.nsg13_lv_nmos[cgdol]
save @n.xn100.nsg13_lv_nmos[ids] @n.xn100.nsg13_lv_nmos[gm] @n.xn100.nsg13_lv_nmos[gds] @n.xn100.nsg13_lv_nmos[cgg] @n.xn100.nsg13_lv_nmos[cgsol] @n.xn100.nsg13_lv_nmos[cgdol]
save @n.xp013.nsg13_lv_pmos[ids] @n.xp013.nsg13_lv_pmos[gm] @n.xp013.nsg13_lv_pmos[gds] @n.xp013.nsg13_lv_pmos[cgg] @n.xp013.nsg13_lv_pmos[cgsol] @n.xp013.nsg13_lv_pmos[cgdol]
save @n.xp030.nsg13_lv_pmos[ids] @n.xp030.nsg13_lv_pmos[gm] @n.xp030.nsg13_lv_pmos[gds] @n.xp030.nsg13_lv_pmos[cgg] @n.xp030.nsg13_lv_pmos[cgsol] @n.xp030.nsg13_lv_pmos[cgdol]
save @n.xp050.nsg13_lv_pmos[ids] @n.xp050.nsg13_lv_pmos[gm] @n.xp050.nsg13_lv_pmos[gds] @n.xp050.nsg13_lv_pmos[cgg] @n.xp050.nsg13_lv_pmos[cgsol] @n.xp050.nsg13_lv_pmos[cgdol]
save @n.xp100.nsg13_lv_pmos[ids] @n.xp100.nsg13_lv_pmos[gm] @n.xp100.nsg13_lv_pmos[gds] @n.xp100.nsg13_lv_pmos[cgg] @n.xp100.nsg13_lv_pmos[cgsol] @n.xp100.nsg13_lv_pmos[cgdol]

* |Vgs| from 0.1 to 1.2 V in 5 mV steps, 221 points
dc vgn 0.1 1.2 5m

* FIGURES PER DEVICE
* fT counts the overlap capacitances with cgg, as the kit's own fug does.
let gmid_n013 = @n.xn013.nsg13_lv_nmos[gm] / abs(@n.xn013.nsg13_lv_nmos[ids])
let gain_n013 = @n.xn013.nsg13_lv_nmos[gm] / @n.xn013.nsg13_lv_nmos[gds]
let ft_n013 = @n.xn013.nsg13_lv_nmos[gm] / (2 * pi * (@n.xn013.nsg13_lv_nmos[cgg] + @n.xn013.nsg13_lv_nmos[cgsol] + @n.xn013.nsg13_lv_nmos[cgdol]))
let idw_n013 = abs(@n.xn013.nsg13_lv_nmos[ids]) / 1e-6
let gmid_n030 = @n.xn030.nsg13_lv_nmos[gm] / abs(@n.xn030.nsg13_lv_nmos[ids])
let gain_n030 = @n.xn030.nsg13_lv_nmos[gm] / @n.xn030.nsg13_lv_nmos[gds]
let ft_n030 = @n.xn030.nsg13_lv_nmos[gm] / (2 * pi * (@n.xn030.nsg13_lv_nmos[cgg] + @n.xn030.nsg13_lv_nmos[cgsol] + @n.xn030.nsg13_lv_nmos[cgdol]))
let idw_n030 = abs(@n.xn030.nsg13_lv_nmos[ids]) / 1e-6
let gmid_n050 = @n.xn050.nsg13_lv_nmos[gm] / abs(@n.xn050.nsg13_lv_nmos[ids])
let gain_n050 = @n.xn050.nsg13_lv_nmos[gm] / @n.xn050.nsg13_lv_nmos[gds]
let ft_n050 = @n.xn050.nsg13_lv_nmos[gm] / (2 * pi * (@n.xn050.nsg13_lv_nmos[cgg] + @n.xn050.nsg13_lv_nmos[cgsol] + @n.xn050.nsg13_lv_nmos[cgdol]))
let idw_n050 = abs(@n.xn050.nsg13_lv_nmos[ids]) / 1e-6
let gmid_n100 = @n.xn100.nsg13_lv_nmos[gm] / abs(@n.xn100.nsg13_lv_nmos[ids])
let gain_n100 = @n.xn100.nsg13_lv_nmos[gm] / @n.xn100.nsg13_lv_nmos[gds]
let ft_n100 = @n.xn100.nsg13_lv_nmos[gm] / (2 * pi * (@n.xn100.nsg13_lv_nmos[cgg] + @n.xn100.nsg13_lv_nmos[cgsol] + @n.xn100.nsg13_lv_nmos[cgdol]))
let idw_n100 = abs(@n.xn100.nsg13_lv_nmos[ids]) / 1e-6
let gmid_p013 = @n.xp013.nsg13_lv_pmos[gm] / abs(@n.xp013.nsg13_lv_pmos[ids])
let gain_p013 = @n.xp013.nsg13_lv_pmos[gm] / @n.xp013.nsg13_lv_pmos[gds]
let ft_p013 = @n.xp013.nsg13_lv_pmos[gm] / (2 * pi * (@n.xp013.nsg13_lv_pmos[cgg] + @n.xp013.nsg13_lv_pmos[cgsol] + @n.xp013.nsg13_lv_pmos[cgdol]))
let idw_p013 = abs(@n.xp013.nsg13_lv_pmos[ids]) / 1e-6
let gmid_p030 = @n.xp030.nsg13_lv_pmos[gm] / abs(@n.xp030.nsg13_lv_pmos[ids])
let gain_p030 = @n.xp030.nsg13_lv_pmos[gm] / @n.xp030.nsg13_lv_pmos[gds]
let ft_p030 = @n.xp030.nsg13_lv_pmos[gm] / (2 * pi * (@n.xp030.nsg13_lv_pmos[cgg] + @n.xp030.nsg13_lv_pmos[cgsol] + @n.xp030.nsg13_lv_pmos[cgdol]))
let idw_p030 = abs(@n.xp030.nsg13_lv_pmos[ids]) / 1e-6
let gmid_p050 = @n.xp050.nsg13_lv_pmos[gm] / abs(@n.xp050.nsg13_lv_pmos[ids])
let gain_p050 = @n.xp050.nsg13_lv_pmos[gm] / @n.xp050.nsg13_lv_pmos[gds]
let ft_p050 = @n.xp050.nsg13_lv_pmos[gm] / (2 * pi * (@n.xp050.nsg13_lv_pmos[cgg] + @n.xp050.nsg13_lv_pmos[cgsol] + @n.xp050.nsg13_lv_pmos[cgdol]))
let idw_p050 = abs(@n.xp050.nsg13_lv_pmos[ids]) / 1e-6
let gmid_p100 = @n.xp100.nsg13_lv_pmos[gm] / abs(@n.xp100.nsg13_lv_pmos[ids])
let gain_p100 = @n.xp100.nsg13_lv_pmos[gm] / @n.xp100.nsg13_lv_pmos[gds]
let ft_p100 = @n.xp100.nsg13_lv_pmos[gm] / (2 * pi * (@n.xp100.nsg13_lv_pmos[cgg] + @n.xp100.nsg13_lv_pmos[cgsol] + @n.xp100.nsg13_lv_pmos[cgdol]))
let idw_p100 = abs(@n.xp100.nsg13_lv_pmos[ids]) / 1e-6

* Columns: |Vgs|, then gm/Id (1/V), gm/gds, fT (Hz) and Id/W (A/m) for each device.
wrdata gm_id.dat gmid_n013 gain_n013 ft_n013 idw_n013 gmid_n030 gain_n030 ft_n030 idw_n030 gmid_n050 gain_n050 ft_n050 idw_n050 gmid_n100 gain_n100 ft_n100 idw_n100 gmid_p013 gain_p013 ft_p013 idw_p013 gmid_p030 gain_p030 ft_p030 idw_p030 gmid_p050 gain_p050 ft_p050 idw_p050 gmid_p100 gain_p100 ft_p100 idw_p100
.endc
.end
