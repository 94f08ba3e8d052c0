Fine word and gear trace for the VCD reader tests
* Writes fine_word.vcd, fine_word_no_fw0.vcd and fine_word_no_gear.vcd
* when run here with: ngspice -b fine_word.cir
asource [d_gear d_clamped d_fw15 d_fw14 d_fw13 d_fw12 d_fw11 d_fw10 d_fw9 d_fw8
+ d_fw7 d_fw6 d_fw5 d_fw4 d_fw3 d_fw2 d_fw1 d_fw0] states
.model states d_source input_file="fine_word_states.txt"
rload a 0 1k
.control
set num_threads=1
tran 1n 40n
eprvcd d_gear d_clamped d_fw15 d_fw14 d_fw13 d_fw12 d_fw11 d_fw10 d_fw9 d_fw8 d_fw7 d_fw6 d_fw5 d_fw4 d_fw3 d_fw2 d_fw1 d_fw0 > fine_word.vcd
eprvcd d_gear d_clamped d_fw15 d_fw14 d_fw13 d_fw12 d_fw11 d_fw10 d_fw9 d_fw8 d_fw7 d_fw6 d_fw5 d_fw4 d_fw3 d_fw2 d_fw1 > fine_word_no_fw0.vcd
eprvcd d_clamped d_fw15 d_fw14 d_fw13 d_fw12 d_fw11 d_fw10 d_fw9 d_fw8 d_fw7 d_fw6 d_fw5 d_fw4 d_fw3 d_fw2 d_fw1 d_fw0 > fine_word_no_gear.vcd
.endc
.end
