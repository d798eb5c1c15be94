akispwm efficiency over load and code
.param code = {dim}
.param iload = {load_ma * 1e-3}
.param force = 0
.param en_start = 1
.param en_time = 1n
.param tstop = 40u
* VE near the 20 mA working point; lighter and heavier loads settle from it
.param ve0 = 0.43
.param dvpos = 0
.include benches/board.inc
.include benches/steady.inc
.end
