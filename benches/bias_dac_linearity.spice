* bias_dac output current at every code into the bias cascode's source held 0.45 V below vddh
.param vdd=1.2 vddh=3.3
.options method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* reference diode as the reference block draws it
iref 0 nbias 100u
xmref nbias nbias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1

* the reference's cascode gate: one lv and one hv gate-source voltage above ground
icasn vddh vcasn 50u
xmcasn vcasn vcasn stack 0 sg13_hv_nmos w=20u l=0.45u ng=2 m=1
xmstack stack stack 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1

* code pins through 1 kohm
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
rb0 b0 bias0 1k
rb1 b1 bias1 1k
rb2 b2 bias2 1k
rb3 b3 bias3 1k
rb4 b4 bias4 1k
rb5 b5 bias5 1k

* bias cascode source
vcascode iout 0 {vddh-0.45}

xdut bias0 bias1 bias2 bias3 bias4 bias5 nbias iout vcb vcasn vddh 0 bias_dac

.control
set num_threads=1
* results live in the const plot
let logic_high = 0
let code = 0
let rest = 0
let level = 0
let current = 0

op
let logic_high = v(vdd)

* code pins bit by bit, lowest first
while code < 64
  let rest = code
  foreach bit 0 1 2 3 4 5
    let level = (rest - 2 * floor(rest / 2)) * logic_high
    let rest = floor(rest / 2)
    alter vb$bit dc = $&level
  end
  op
  let current = i(vcascode) * 1e3
  set name = iout_c{$&code}_ma
  echo "$name = $&current"
  let code = code + 1
end
.endc
.end
