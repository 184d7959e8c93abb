.subckt seq_rig CLK RST_N PD TEST_START POL CHARGE2 CHARGE1 CHARGE0 DOUT
+ SEL_IN1 SEL_IN0 SEL_REF1 SEL_REF0 DONE K_OVF FIRST VDDD VSS

* INPUTS
* One threshold at half the digital supply, so no input reads as unknown.
asense [CLK RST_N PD TEST_START POL CHARGE2 CHARGE1 CHARGE0 DOUT]
+ [d_clk d_rst_n d_pd d_start d_pol d_charge2 d_charge1 d_charge0 d_dout] seq_sense
.model seq_sense adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1e-12 fall_delay=1e-12)

* SEQUENCER
* Its outputs move a flip-flop's clock-to-output after the CLK edge that
* clocks them: sg13g2_dfrbp_1 with a light load gives 0.13 to 0.19 ns in the
* kit's fast Liberty (1.32 V, -40 C), 0.19 to 0.29 ns in the typical one and
* 0.29 to 0.45 ns in the slow one (1.08 V, 125 C). The delay follows the
* digital supply between those points, which puts slow_cold at the hot
* corner's figure and so on the late side. The image must exist before
* ngspice reads this line: python3 model/build_cosim.py
.param seq_clk_q = {0.25n - (vddd - 1.2) * 0.9n}
aseq [d_clk d_rst_n d_pd d_start d_pol d_charge2 d_charge1 d_charge0 d_dout]
+ [d_sel_in1 d_sel_in0 d_sel_ref1 d_sel_ref0 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0
+ d_k_ovf d_done d_first] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pavleak_seq.vvp"] delay={seq_clk_q}

* CONTROL OUTPUTS
* The kit buffer's ports are X A VDD VSS, output first.
adrive [d_sel_in1 d_sel_in0 d_sel_ref1 d_sel_ref0 d_done d_k_ovf d_first]
+ [a_sel_in1 a_sel_in0 a_sel_ref1 a_sel_ref0 a_done a_k_ovf a_first] seq_drive
.model seq_drive dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2e-9 t_fall=0.2e-9)
xbuf_sel_in1  SEL_IN1  a_sel_in1  VDDD VSS sg13g2_buf_1   $ buffer: the mux decoder sees a real edge
xbuf_sel_in0  SEL_IN0  a_sel_in0  VDDD VSS sg13g2_buf_1   $ buffer: the mux decoder sees a real edge
xbuf_sel_ref1 SEL_REF1 a_sel_ref1 VDDD VSS sg13g2_buf_1   $ buffer: the mux decoder sees a real edge
xbuf_sel_ref0 SEL_REF0 a_sel_ref0 VDDD VSS sg13g2_buf_1   $ buffer: the mux decoder sees a real edge
xbuf_done     DONE     a_done     VDDD VSS sg13g2_buf_1   $ buffer: a status pin of the real cell
xbuf_k_ovf    K_OVF    a_k_ovf    VDDD VSS sg13g2_buf_1   $ buffer: a status pin of the real cell
xbuf_first    FIRST    a_first    VDDD VSS sg13g2_buf_1   $ buffer: a status pin of the real cell

* COUNT READOUT
* K leaves as 0 V and 1 V on the internal nodes K9 to K0, for a bench to read
* at the end of its run.
acount [d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0]
+ [K9 K8 K7 K6 K5 K4 K3 K2 K1 K0] seq_count
.model seq_count dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-9 t_fall=1e-9)
.ends seq_rig
