ladder_ratio feedback tap at every code

* Supply the core and park the battery on a dummy load
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Cdd vdd 0 100n
Vbat vbat 0 {vbat}
Rbat vbat 0 100k

* Drive the selects one-hot through 1 kohm, code k on ladder k
Vhi hi_src 0 {vdd}
Rhi hi_src hi 1k
Vlo lo_src 0 0
Rlo lo_src lo 1k

* Hold each VPOS at its code's nominal
Vp0 vpos0 0 2.0
Vp1 vpos1 0 2.1
Vp2 vpos2 0 2.2
Vp3 vpos3 0 2.3
Vp4 vpos4 0 2.4
Vp5 vpos5 0 2.5
Vp6 vpos6 0 2.6
Vp7 vpos7 0 2.7

X0 vpos0 0 vdd hi lo lo lo lo lo lo lo fb0 fb_ladder
X1 vpos1 0 vdd lo hi lo lo lo lo lo lo fb1 fb_ladder
X2 vpos2 0 vdd lo lo hi lo lo lo lo lo fb2 fb_ladder
X3 vpos3 0 vdd lo lo lo hi lo lo lo lo fb3 fb_ladder
X4 vpos4 0 vdd lo lo lo lo hi lo lo lo fb4 fb_ladder
X5 vpos5 0 vdd lo lo lo lo lo hi lo lo fb5 fb_ladder
X6 vpos6 0 vdd lo lo lo lo lo lo hi lo fb6 fb_ladder
X7 vpos7 0 vdd lo lo lo lo lo lo lo hi fb7 fb_ladder

* Load each FB with the EA input and wire
Cfb0 fb0 0 0.2p
Cfb1 fb1 0 0.2p
Cfb2 fb2 0 0.2p
Cfb3 fb3 0 0.2p
Cfb4 fb4 0 0.2p
Cfb5 fb5 0 0.2p
Cfb6 fb6 0 0.2p
Cfb7 fb7 0 0.2p

.control
op
let emax = 0
foreach k 0 1 2 3 4 5 6 7
  let tap = v(fb$k)
  let e = abs(tap - 1.2) / 1.2 * 100
  echo "ladder_ratio: code $k tap $&tap V"
  if e > emax
    let emax = e
  end
end
echo "tap_error_pct = $&emax"
.endc
.end
