* einvp_1 disabled output capacitance, small-signal C averaged over the Z swing
.lib @SPICE_LIB@ tt
.temp 25
.option gmin=1e-15
.include @NETLIST@

vpwr pwr 0 1.8
vte te 0 0
va_low a_low 0 0
va_high a_high 0 1.8
vz_low z_low 0 dc 0.9 ac 1
vz_high z_high 0 dc 0.9 ac 1
xlow a_low te 0 0 pwr pwr z_low calm_sc12t__einvp_1
xhigh a_high te 0 0 pwr pwr z_high calm_sc12t__einvp_1

.control
let mean_low = 0
let mean_high = 0

* Average Im(Y)/omega at the midpoints of 16 equal steps of Z from 0 to 1.8 V
foreach bias 0.05625 0.16875 0.28125 0.39375 0.50625 0.61875 0.73125 0.84375 0.95625 1.06875 1.18125 1.29375 1.40625 1.51875 1.63125 1.74375
  alter vz_low dc=$bias
  alter vz_high dc=$bias
  ac lin 1 10meg 10meg
  let const.mean_low = const.mean_low - imag(i(vz_low)) / (2 * pi * 1e7) / 16
  let const.mean_high = const.mean_high - imag(i(vz_high)) / (2 * pi * 1e7) / 16
  destroy
end

setplot const
print mean_low mean_high
.endc
.end
