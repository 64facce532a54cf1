.subckt bias vdd vss en pb nb

* enable inverter
Nenbp enb en vdd vdd pmos_lvt nfin=1
Nenbn enb en vss vss nmos_lvt nfin=1

* nmos pair, 1:4, two high for length
Nref1 nb nb nref vss nmos_lvt nfin=8
Nref2 nref nb vss vss nmos_lvt nfin=8
Nbig1 pb nb nbig vss nmos_lvt nfin=32
Nbig2 nbig nb ns vss nmos_lvt nfin=32
* sets i_unit = dvgs/r
Rs ns vss {6.2k*rscale}

* pmos mirror
Npd1 pb pb pd vdd pmos_lvt nfin=8
Npd2 pd pb vdd vdd pmos_lvt nfin=8
Npm1 nb pb pm vdd pmos_lvt nfin=8
Npm2 pm pb vdd vdd pmos_lvt nfin=8

* start-up: sense goes high while nb is low and injects pb to nb
* the pull-up is a resistor, because a weak pmos stack still draws about 10 ua while nb holds sense low
Nsup sup enb vdd vdd pmos_lvt nfin=1
Rsup sense sup {700k*rscale}
Nsdet sense nb vss vss nmos_lvt nfin=4
Nsoff sense enb vss vss nmos_lvt nfin=1
Nkick pb sense nb vss nmos_lvt nfin=2

* shutdown clamps
Npoff pb en vdd vdd pmos_lvt nfin=2
Nnoff nb enb vss vss nmos_lvt nfin=2

Cw_enb enb vss {cw}
Cw_nref nref vss {cw}
Cw_nbig nbig vss {cw}
Cw_ns ns vss {cw}
Cw_pd pd vss {cw}
Cw_pm pm vss {cw}
Cw_sense sense vss {cw}
Cw_sup sup vss {cw}
.ends bias
