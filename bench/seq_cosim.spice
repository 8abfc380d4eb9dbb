* wadtia_seq in Verilator through d_cosim, ready from hold through a kit inverter, kit buffers on the outputs

.subckt wadtia_seq_spice vdd vss clk rst_n pd_in test hold pd inj done

* Ready
xready ready hold vdd vss sg13g2_inv_1

* Logic
* The library holds wadtia_seq_cosim, whose one input vector takes clk rst_n
* pd_in test ready and whose one output vector gives pd inj done, first bit
* the vector's top. ngspice expands no variable here and lowers the case of
* the path, so python3 -m wadtia.selftest links the library into its run
* folder and names it there. A deck run by hand must do the same.
.model wadtia_seq_logic d_cosim simulation="$ROOT/build/rtl/wadtia_seq_cosim.so"
aseq [clk_d rst_n_d pd_in_d test_d ready_d] [pd_d inj_d done_d] wadtia_seq_logic

* Input bridges
* One threshold at mid-supply with no band between, because Verilator is
* two-state and drops an unknown input.
.model wadtia_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
ain [%vd(clk vss) %vd(rst_n vss) %vd(pd_in vss) %vd(test vss) %vd(ready vss)]
+ [clk_d rst_n_d pd_in_d test_d ready_d] wadtia_seq_in

* Output bridges and buffers
.model wadtia_seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
aout [pd_d inj_d done_d] [%vd(pd_a vss) %vd(inj_a vss) %vd(done_a vss)] wadtia_seq_out
xpd pd pd_a vdd vss sg13g2_buf_4
xinj inj inj_a vdd vss sg13g2_buf_2
xdone done done_a vdd vss sg13g2_buf_2

.ends wadtia_seq_spice
