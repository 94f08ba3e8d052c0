* Behavioural PFD, charge pump and sampling flop

.subckt pfd_pump ref div cp_en vp_hold early vp vmid vdd vss
+ icp=100u rz=3.5k cr=0.5p treset=200p tclk=30p

* INPUT BRIDGES
ain [ref div cp_en vp_hold] [d_ref d_div d_en d_hold] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

* PFD
ahigh d_one pullup
.model pullup d_pullup
aup d_one d_ref d_zero d_reset d_up d_up_n flop
adn d_one d_div d_zero d_reset d_dn d_dn_n flop
azero d_zero pulldown
.model pulldown d_pulldown
.model flop d_dff clk_delay={tclk} set_delay={tclk} reset_delay={tclk}
+ rise_delay=1p fall_delay=1p

* The reset leaves the AND after treset on both edges, so each pump pulse is at
* least treset long and the dead zone is closed.
areset [d_up d_dn] d_reset reset_and
.model reset_and d_and rise_delay={treset} fall_delay={treset}

* PUMP
aout [d_up d_dn d_en d_hold] [up dn en hold] to_level
.model to_level dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
bpump vss vp i={icp}*(v(up)-v(dn))*v(en)
bhold vp vmid i=1m*v(vp,vmid)*v(hold)
rz vp vmid {rz}
cr vp vss {cr}

* SAMPLING FLOP
asample d_div d_ref d_zero d_zero d_early d_early_n flop
aearly [d_early] [early] to_rail
.model to_rail dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p

.ends pfd_pump
