* supply order: vddh then vdd, both down, vdd then vddh, then iref lost and restored while data runs
.include ../spice/laser_driver.spice
.include vcsel.spice

.param vdd=1.2 vddh=3.3
.options method=gear reltol=1e-4

* vddh first, down together, then vdd first, 1 us ramps
vvddh vddh 0 pwl(0 0 0.1u 0 1.1u {vddh} 4.1u {vddh} 5.1u 0 7.5u 0 8.5u {vddh})
vvdd vdd 0 pwl(0 0 2.1u 0 3.1u {vdd} 4.1u {vdd} 5.1u 0 5.5u 0 6.5u {vdd})

* host reference current, absent from 9 us and back at 9.505 us while data runs
iiref 0 iref pwl(0 100u 9u 100u 9.1u 0 9.505u 0 9.507u 100u)
riref iref 0 10meg

* code pins at the nominal codes 40 and 27, through their source resistance
vmod mod_drive 0 pwl(0 0 2.1u 0 3.1u {vdd} 4.1u {vdd} 5.1u 0 5.5u 0 6.5u {vdd})
rmod3 mod_drive mod3 1k
rmod5 mod_drive mod5 1k
rmod0 mod0 0 1k
rmod1 mod1 0 1k
rmod2 mod2 0 1k
rmod4 mod4 0 1k
vbias bias_drive 0 pwl(0 0 2.1u 0 3.1u {vdd} 4.1u {vdd} 5.1u 0 5.5u 0 6.5u {vdd})
rbias0 bias_drive bias0 1k
rbias1 bias_drive bias1 1k
rbias3 bias_drive bias3 1k
rbias4 bias_drive bias4 1k
rbias2 bias2 0 1k
rbias5 bias5 0 1k

* data only from 9.5 us, 5 GHz square wave through 50 ohm and the board capacitors
vinp inp_drive 0 pulse(0 0.1 9.5u 30p 30p 70p 200p 60)
vinn inn_drive 0 pulse(0 -0.1 9.5u 30p 30p 70p 200p 60)
rinp inp_drive inp_board 50
rinn inn_drive inn_board 50
cinp inp_board inp 100n
cinn inn_board inn 100n

xdut inp inn out iref mod0 mod1 mod2 mod3 mod4 mod5 bias0 bias1 bias2 bias3 bias4 bias5 vdd vddh 0 laser_driver
xvcsel out 0 vcsel vf_offset=0

.control
set num_threads=1
tran 0.2n 9.512u
write supply_order.raw
.endc

.end
