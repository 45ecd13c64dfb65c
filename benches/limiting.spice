limiting bench: pre-driver gate swing at 150 and 250 mVppd at the pins
.include ../spice/laser_driver.spice
.include vcsel.spice

.param vdd=1.2 vddh=3.3
.options method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
iiref 0 iref 100u

* code pins at the nominal codes 40 and 27
rmod3 vdd mod3 1k
rmod5 vdd mod5 1k
rmod0 mod0 0 1k
rmod1 mod1 0 1k
rmod2 mod2 0 1k
rmod4 mod4 0 1k
rbias0 vdd bias0 1k
rbias1 vdd bias1 1k
rbias3 vdd bias3 1k
rbias4 vdd bias4 1k
rbias2 bias2 0 1k
rbias5 bias5 0 1k

* 40 bits at 150 mVppd at the pins, then the same 40 bits at 250 mVppd
vinp inp_drive 0 dc 0 pwl(
+ 0p 0 185p 0 215p -0.075 685p -0.075 715p 0.075 785p 0.075
+ 815p -0.075 1285p -0.075 1315p 0.075 1485p 0.075 1515p -0.075 1885p -0.075
+ 1915p 0.075 1985p 0.075 2015p -0.075 2085p -0.075 2115p 0.075 2185p 0.075
+ 2215p -0.075 2485p -0.075 2515p 0.075 2885p 0.075 2915p -0.075 3085p -0.075
+ 3115p 0.075 3185p 0.075 3215p -0.075 3485p -0.075 3515p 0.075 3585p 0.075
+ 3615p -0.075 3685p -0.075 3715p 0.075 3885p 0.075 3915p -0.075 4085p -0.075
+ 4115p 0.075 4185p 0.075 4215p -0.125 4685p -0.125 4715p 0.125 4785p 0.125
+ 4815p -0.125 5285p -0.125 5315p 0.125 5485p 0.125 5515p -0.125 5885p -0.125
+ 5915p 0.125 5985p 0.125 6015p -0.125 6085p -0.125 6115p 0.125 6185p 0.125
+ 6215p -0.125 6485p -0.125 6515p 0.125 6885p 0.125 6915p -0.125 7085p -0.125
+ 7115p 0.125 7185p 0.125 7215p -0.125 7485p -0.125 7515p 0.125 7585p 0.125
+ 7615p -0.125 7685p -0.125 7715p 0.125 7885p 0.125 7915p -0.125 8085p -0.125
+ 8115p 0.125 8200p 0.125)
vinn inn_drive 0 dc 0 pwl(
+ 0p 0 185p 0 215p 0.075 685p 0.075 715p -0.075 785p -0.075
+ 815p 0.075 1285p 0.075 1315p -0.075 1485p -0.075 1515p 0.075 1885p 0.075
+ 1915p -0.075 1985p -0.075 2015p 0.075 2085p 0.075 2115p -0.075 2185p -0.075
+ 2215p 0.075 2485p 0.075 2515p -0.075 2885p -0.075 2915p 0.075 3085p 0.075
+ 3115p -0.075 3185p -0.075 3215p 0.075 3485p 0.075 3515p -0.075 3585p -0.075
+ 3615p 0.075 3685p 0.075 3715p -0.075 3885p -0.075 3915p 0.075 4085p 0.075
+ 4115p -0.075 4185p -0.075 4215p 0.125 4685p 0.125 4715p -0.125 4785p -0.125
+ 4815p 0.125 5285p 0.125 5315p -0.125 5485p -0.125 5515p 0.125 5885p 0.125
+ 5915p -0.125 5985p -0.125 6015p 0.125 6085p 0.125 6115p -0.125 6185p -0.125
+ 6215p 0.125 6485p 0.125 6515p -0.125 6885p -0.125 6915p 0.125 7085p 0.125
+ 7115p -0.125 7185p -0.125 7215p 0.125 7485p 0.125 7515p -0.125 7585p -0.125
+ 7615p 0.125 7685p 0.125 7715p -0.125 7885p -0.125 7915p 0.125 8085p 0.125
+ 8115p -0.125 8200p -0.125)
rinp inp_drive inp_board 50
rinn inn_drive inn_board 50
cinp inp_board inp 100n
cinn inn_board inn 100n

xdut inp inn out iref mod0 mod1 mod2 mod3 mod4 mod5 bias0 bias1 bias2 bias3 bias4 bias5 vdd vddh 0 laser_driver
xvcsel out 0 vcsel vf_offset=0

.control
set num_threads=1
save inp inn xdut.xdriver.gate_out
tran 1p 8.2n

* each window starts eight bits into its segment
let vin = v(inp) - v(inn)
meas tran pin_max_150 max vin from=1n to=4.2n
meas tran pin_min_150 min vin from=1n to=4.2n
meas tran pin_max_250 max vin from=5n to=8.2n
meas tran pin_min_250 min vin from=5n to=8.2n
meas tran gate_max_150 max xdut.xdriver.gate_out from=1n to=4.2n
meas tran gate_min_150 min xdut.xdriver.gate_out from=1n to=4.2n
meas tran gate_max_250 max xdut.xdriver.gate_out from=5n to=8.2n
meas tran gate_min_250 min xdut.xdriver.gate_out from=5n to=8.2n
let input_150_mvpp = 1000*(pin_max_150 - pin_min_150)
let input_250_mvpp = 1000*(pin_max_250 - pin_min_250)
let swing_150_v = gate_max_150 - gate_min_150
let swing_250_v = gate_max_250 - gate_min_250
let swing_change_pct = 200*abs(swing_250_v - swing_150_v)/(swing_250_v + swing_150_v)
print input_150_mvpp
print input_250_mvpp
print swing_150_v
print swing_250_v
print swing_change_pct
.endc

.end
