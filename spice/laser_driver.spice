* matchtrim laser driver, top level

.subckt laser_driver inp inn out iref mod0 mod1 mod2 mod3 mod4 mod5 bias0 bias1 bias2 bias3 bias4 bias5 vdd vddh vss

* data path
xreceiver inp inn rx_p rx_n nbias vdd vss input_receiver
xamplifier rx_p rx_n la_p la_n nbias vdd vss limiting_amp
xdriver la_p la_n out tail bias_node vcb nbias ib_vcn ib_vcp ib_keep vddh vdd vss output_driver

* currents
xmod mod0 mod1 mod2 mod3 mod4 mod5 nbias tail vcasn ib_vcp vddh vss mod_dac
xbias bias0 bias1 bias2 bias3 bias4 bias5 nbias bias_node vcb vcasn vddh vss bias_dac
xreference iref nbias ib_vcn ib_vcp ib_keep vcasn vdd vddh vss reference

* wire loads, estimates: receiver to amplifier, side by side
xwire_rx_p rx_p vss cparasitic c=10f
xwire_rx_n rx_n vss cparasitic c=10f

* wire loads, estimates: amplifier to pre-driver, across the domain gap
xwire_la_p la_p vss cparasitic c=25f
xwire_la_n la_n vss cparasitic c=25f

* wire loads, estimates: bias DAC output into the steering stage
xwire_bias bias_node vss cparasitic c=30f

* wire loads, estimates: bias distribution
xwire_nbias nbias vss cparasitic c=60f
xwire_vcn ib_vcn vss cparasitic c=15f
xwire_vcp ib_vcp vss cparasitic c=30f
xwire_vcb vcb vss cparasitic c=30f
xwire_keep ib_keep vss cparasitic c=15f
xwire_vcasn vcasn vss cparasitic c=30f

* wire loads, estimates: output to the pad
xwire_out out vss cparasitic c=100f

.ends laser_driver
