# ---------------------------------------------------------------------------
# lane_logic.sdc: 1 GHz constraints of the lane logic, ps and fF
# ---------------------------------------------------------------------------
current_design lane_logic

# ---------------------------------------------------------------- clock
set period 1000
create_clock -name clk -period $period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
set demux_ports [get_ports {demux_words[*]}]
set bus_ports   [get_ports {reg_addr[*] reg_wdata[*] reg_write rst_n}]
set code_ports  [get_ports {reg_rdata[*] thresholds[*] delay[*] mux_sel[*] term_up[*] term_dn[*] cal_en boost tx_word[*] rx_word[*] done}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $demux_ports $bus_ports]
set_load 4 $code_ports

# Demux words: the bits change between 330.8 ps (ff_cold) and 429.2 ps
# (ss_hot) after each clk1 edge, rising or falling (tt: 339.2 to 409.6 ps).
# The window is word_change_early_ps and word_change_late_ps of
# mocpamrx.lane.word_window on the transistor lane's segment waveforms, lane
# bench, schematic, all three corners, clean-clone CI run of commit 0957d7a.
# clk1 is the clk port, so the delays count from it on both edges.
set_input_delay -clock clk -max 429.2 $demux_ports
set_input_delay -clock clk -min 330.8 $demux_ports
set_input_delay -clock clk -clock_fall -add_delay -max 429.2 $demux_ports
set_input_delay -clock clk -clock_fall -add_delay -min 330.8 $demux_ports

# The register bus and rst_n come from registers on clk next to the block,
# so they are timed as synchronous inputs with a quarter period outside.
set_input_delay -clock clk -max 250 $bus_ports
set_input_delay -clock clk -min 50  $bus_ports

# The codes drive static analog inputs and the words and read data go to
# registers on clk, so half a period is left outside the block.
set_output_delay -clock clk -max 500 $code_ports
set_output_delay -clock clk -min 0   $code_ports
