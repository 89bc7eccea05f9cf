* inv_1, mux2_1, einvp_1 and conb_1 in every static state at 25 C, gmin @GMIN@ S
.lib @SPICE_LIB@ tt
.temp 25
.option gmin=@GMIN@
.include @INV_1@
.include @MUX2_1@
.include @EINVP_1@
.include @CONB_1@

* inv_1, A low and A high
vpwr_inv_0 pwr_inv_0 0 1.8
va_inv_0 a_inv_0 0 0
xinv_0 a_inv_0 0 0 pwr_inv_0 pwr_inv_0 y_inv_0 calm_sc12t__inv_1

vpwr_inv_1 pwr_inv_1 0 1.8
va_inv_1 a_inv_1 0 1.8
xinv_1 a_inv_1 0 0 pwr_inv_1 pwr_inv_1 y_inv_1 calm_sc12t__inv_1

* mux2_1, named by A0, A1 and S
vpwr_mux_000 pwr_mux_000 0 1.8
xmux_000 0 0 0 0 0 pwr_mux_000 pwr_mux_000 x_mux_000 calm_sc12t__mux2_1

vpwr_mux_001 pwr_mux_001 0 1.8
vs_mux_001 s_mux_001 0 1.8
xmux_001 0 0 s_mux_001 0 0 pwr_mux_001 pwr_mux_001 x_mux_001 calm_sc12t__mux2_1

vpwr_mux_010 pwr_mux_010 0 1.8
va1_mux_010 a1_mux_010 0 1.8
xmux_010 0 a1_mux_010 0 0 0 pwr_mux_010 pwr_mux_010 x_mux_010 calm_sc12t__mux2_1

vpwr_mux_011 pwr_mux_011 0 1.8
va1_mux_011 a1_mux_011 0 1.8
vs_mux_011 s_mux_011 0 1.8
xmux_011 0 a1_mux_011 s_mux_011 0 0 pwr_mux_011 pwr_mux_011 x_mux_011 calm_sc12t__mux2_1

vpwr_mux_100 pwr_mux_100 0 1.8
va0_mux_100 a0_mux_100 0 1.8
xmux_100 a0_mux_100 0 0 0 0 pwr_mux_100 pwr_mux_100 x_mux_100 calm_sc12t__mux2_1

vpwr_mux_101 pwr_mux_101 0 1.8
va0_mux_101 a0_mux_101 0 1.8
vs_mux_101 s_mux_101 0 1.8
xmux_101 a0_mux_101 0 s_mux_101 0 0 pwr_mux_101 pwr_mux_101 x_mux_101 calm_sc12t__mux2_1

vpwr_mux_110 pwr_mux_110 0 1.8
va0_mux_110 a0_mux_110 0 1.8
va1_mux_110 a1_mux_110 0 1.8
xmux_110 a0_mux_110 a1_mux_110 0 0 0 pwr_mux_110 pwr_mux_110 x_mux_110 calm_sc12t__mux2_1

vpwr_mux_111 pwr_mux_111 0 1.8
va0_mux_111 a0_mux_111 0 1.8
va1_mux_111 a1_mux_111 0 1.8
vs_mux_111 s_mux_111 0 1.8
xmux_111 a0_mux_111 a1_mux_111 s_mux_111 0 0 pwr_mux_111 pwr_mux_111 x_mux_111 calm_sc12t__mux2_1

* einvp_1 enabled, A low and A high, Z left open
vpwr_einvp_01 pwr_einvp_01 0 1.8
vte_einvp_01 te_einvp_01 0 1.8
xeinvp_01 0 te_einvp_01 0 0 pwr_einvp_01 pwr_einvp_01 z_einvp_01 calm_sc12t__einvp_1

vpwr_einvp_11 pwr_einvp_11 0 1.8
va_einvp_11 a_einvp_11 0 1.8
vte_einvp_11 te_einvp_11 0 1.8
xeinvp_11 a_einvp_11 te_einvp_11 0 0 pwr_einvp_11 pwr_einvp_11 z_einvp_11 calm_sc12t__einvp_1

* einvp_1 disabled, A low, Z held at 0 V and at 1.8 V
vpwr_einvp_00_z0 pwr_einvp_00_z0 0 1.8
vz_einvp_00_z0 z_einvp_00_z0 0 0
xeinvp_00_z0 0 0 0 0 pwr_einvp_00_z0 pwr_einvp_00_z0 z_einvp_00_z0 calm_sc12t__einvp_1

vpwr_einvp_00_z1 pwr_einvp_00_z1 0 1.8
vz_einvp_00_z1 z_einvp_00_z1 0 1.8
xeinvp_00_z1 0 0 0 0 pwr_einvp_00_z1 pwr_einvp_00_z1 z_einvp_00_z1 calm_sc12t__einvp_1

* einvp_1 disabled, A high, Z held at 0 V and at 1.8 V
vpwr_einvp_10_z0 pwr_einvp_10_z0 0 1.8
va_einvp_10_z0 a_einvp_10_z0 0 1.8
vz_einvp_10_z0 z_einvp_10_z0 0 0
xeinvp_10_z0 a_einvp_10_z0 0 0 0 pwr_einvp_10_z0 pwr_einvp_10_z0 z_einvp_10_z0 calm_sc12t__einvp_1

vpwr_einvp_10_z1 pwr_einvp_10_z1 0 1.8
va_einvp_10_z1 a_einvp_10_z1 0 1.8
vz_einvp_10_z1 z_einvp_10_z1 0 1.8
xeinvp_10_z1 a_einvp_10_z1 0 0 0 pwr_einvp_10_z1 pwr_einvp_10_z1 z_einvp_10_z1 calm_sc12t__einvp_1

* conb_1, its only state
vpwr_conb pwr_conb 0 1.8
xconb hi_conb lo_conb 0 0 pwr_conb pwr_conb calm_sc12t__conb_1

.control
op
print i(vpwr_inv_0) i(vpwr_inv_1)
print i(vpwr_mux_000) i(vpwr_mux_001) i(vpwr_mux_010) i(vpwr_mux_011)
print i(vpwr_mux_100) i(vpwr_mux_101) i(vpwr_mux_110) i(vpwr_mux_111)
print i(vpwr_einvp_01) i(vpwr_einvp_11)
print i(vpwr_einvp_00_z0) i(vz_einvp_00_z0) i(vpwr_einvp_00_z1) i(vz_einvp_00_z1)
print i(vpwr_einvp_10_z0) i(vz_einvp_10_z0) i(vpwr_einvp_10_z1) i(vz_einvp_10_z1)
print i(vpwr_conb)
.endc
.end
