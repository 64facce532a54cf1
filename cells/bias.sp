.subckt bias vdd vss en pb nb
* junction of one fin, from the kit's layout rules
.param fin_area=2.21e-16 fin_perimeter=81n

* enable inverter
Nenbp enb en vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nenbn enb en vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

* pmos pair, 8:1 in current density and weak on both sides, so I*R does not follow R
* six stacks a side, so their offsets average
* the diode's gate is tapped from pd, which adds 0.3 of its Vsg to I*R and cancels most of the PTAT slope
* the tap is kept near 100 kohm because a 1.3 Mohm tap made the loop ring at 14 MHz
Rgate vdd pg {100k*rscale}
Rtap pg pd {30k*rscale}
Npd1a pd pg pdm1 vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Npd1b pdm1 pg vdd vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Npd2a pd pg pdm2 vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Npd2b pdm2 pg vdd vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Npd3a pd pg pdm3 vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Npd3b pdm3 pg vdd vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Npd4a pd pg pdm4 vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Npd4b pdm4 pg vdd vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Npd5a pd pg pdm5 vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Npd5b pdm5 pg vdd vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Npd6a pd pg pdm6 vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
Npd6b pdm6 pg vdd vdd pmos_lvt nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_perimeter} psej={16*fin_perimeter}
* ideal degeneration, no offset
Rs vdd ps {4.0k*rscale}
Npk1a nb pd pkm1 vdd pmos_lvt nfin=256 adej={256*fin_area} asej={256*fin_area} pdej={256*fin_perimeter} psej={256*fin_perimeter}
Npk1b pkm1 pd ps vdd pmos_lvt nfin=256 adej={256*fin_area} asej={256*fin_area} pdej={256*fin_perimeter} psej={256*fin_perimeter}
Npk2a nb pd pkm2 vdd pmos_lvt nfin=256 adej={256*fin_area} asej={256*fin_area} pdej={256*fin_perimeter} psej={256*fin_perimeter}
Npk2b pkm2 pd ps vdd pmos_lvt nfin=256 adej={256*fin_area} asej={256*fin_area} pdej={256*fin_perimeter} psej={256*fin_perimeter}
Npk3a nb pd pkm3 vdd pmos_lvt nfin=256 adej={256*fin_area} asej={256*fin_area} pdej={256*fin_perimeter} psej={256*fin_perimeter}
Npk3b pkm3 pd ps vdd pmos_lvt nfin=256 adej={256*fin_area} asej={256*fin_area} pdej={256*fin_perimeter} psej={256*fin_perimeter}
Npk4a nb pd pkm4 vdd pmos_lvt nfin=256 adej={256*fin_area} asej={256*fin_area} pdej={256*fin_perimeter} psej={256*fin_perimeter}
Npk4b pkm4 pd ps vdd pmos_lvt nfin=256 adej={256*fin_area} asej={256*fin_area} pdej={256*fin_perimeter} psej={256*fin_perimeter}
Npk5a nb pd pkm5 vdd pmos_lvt nfin=256 adej={256*fin_area} asej={256*fin_area} pdej={256*fin_perimeter} psej={256*fin_perimeter}
Npk5b pkm5 pd ps vdd pmos_lvt nfin=256 adej={256*fin_area} asej={256*fin_area} pdej={256*fin_perimeter} psej={256*fin_perimeter}
Npk6a nb pd pkm6 vdd pmos_lvt nfin=256 adej={256*fin_area} asej={256*fin_area} pdej={256*fin_perimeter} psej={256*fin_perimeter}
Npk6b pkm6 pd ps vdd pmos_lvt nfin=256 adej={256*fin_area} asej={256*fin_area} pdej={256*fin_perimeter} psej={256*fin_perimeter}

* nb diode, six one-fin stacks carrying the current of rs
* about 0.12 v of overdrive, so an offset moves a copy a third as much as in weak inversion
* a two-fin stack on nb carries i_unit
Nnd1a nb nb ndm1 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnd1b ndm1 nb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnd2a nb nb ndm2 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnd2b ndm2 nb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnd3a nb nb ndm3 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnd3b ndm3 nb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnd4a nb nb ndm4 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnd4b ndm4 nb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnd5a nb nb ndm5 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnd5b ndm5 nb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnd6a nb nb ndm6 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnd6b ndm6 nb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
* half the current back into the diode side
Nnm1a pd nb nmm1 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnm1b nmm1 nb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnm2a pd nb nmm2 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnm2b nmm2 nb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnm3a pd nb nmm3 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnm3b nmm3 nb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}

* pb diode fed by a copy of i_unit, so a four-fin stack on pb carries i_unit
* half the density of nb, which keeps the copy out of triode at ss with low resistors
Nnc1a pb nb ncm1 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnc1b ncm1 nb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnc2a pb nb ncm2 vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nnc2b ncm2 nb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Npb1a pb pb pbm1 vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Npb1b pbm1 pb vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Npb2a pb pb pbm2 vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Npb2b pbm2 pb vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}

* start-up: sense goes high while nb is low and pulls pd down
* the pull-up is a resistor, because a weak pmos stack still draws about 10 ua while nb holds sense low
Nsup sup enb vdd vdd pmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Rsup sense sup {700k*rscale}
* a weak one-fin stack, so the kick holds until nb is near its working level
* a four-fin detector let go at 0.26 v at slow-cold with 200 ff on nb, and the core fell back to zero
Nsdet1 sense nb sdm vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nsdet2 sdm nb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nsoff sense enb vss vss nmos_lvt nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_perimeter} psej={1*fin_perimeter}
Nkick pd sense vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}

* shutdown clamps
Npoff pd en vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Npboff pb en vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}
Nnoff nb enb vss vss nmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}

* wire loads
Cw_enb enb vss {cw}
Cw_pg pg vss {cw}
Cw_pd pd vss {cw}
Cw_ps ps vss {cw}
Cw_pdm1 pdm1 vss {cw}
Cw_pdm2 pdm2 vss {cw}
Cw_pdm3 pdm3 vss {cw}
Cw_pdm4 pdm4 vss {cw}
Cw_pdm5 pdm5 vss {cw}
Cw_pdm6 pdm6 vss {cw}
Cw_pkm1 pkm1 vss {cw}
Cw_pkm2 pkm2 vss {cw}
Cw_pkm3 pkm3 vss {cw}
Cw_pkm4 pkm4 vss {cw}
Cw_pkm5 pkm5 vss {cw}
Cw_pkm6 pkm6 vss {cw}
Cw_ndm1 ndm1 vss {cw}
Cw_ndm2 ndm2 vss {cw}
Cw_ndm3 ndm3 vss {cw}
Cw_ndm4 ndm4 vss {cw}
Cw_ndm5 ndm5 vss {cw}
Cw_ndm6 ndm6 vss {cw}
Cw_nmm1 nmm1 vss {cw}
Cw_nmm2 nmm2 vss {cw}
Cw_nmm3 nmm3 vss {cw}
Cw_ncm1 ncm1 vss {cw}
Cw_ncm2 ncm2 vss {cw}
Cw_pbm1 pbm1 vss {cw}
Cw_pbm2 pbm2 vss {cw}
Cw_sup sup vss {cw}
Cw_sense sense vss {cw}
Cw_sdm sdm vss {cw}
.ends bias
