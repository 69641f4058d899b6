# hemclock logic: CKREF, and FB whose falling edge is CKL
current_design hemclock_logic

# Clocks
create_clock -name ckref -period 8.0 [get_ports ckref]

# CKL is ~fb inside the logic, so the CKL registers take the falling edge of this clock.
# The top band over N = 23 at slow gives 155 MHz, hence 6.0 ns.
create_clock -name fb -period 6.0 [get_ports fb]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Register port, synchronous to CKREF
set register_inputs [get_ports {reg_write reg_address[*] reg_wdata[*]}]
set_input_delay -clock ckref -max 2.0 $register_inputs
set_input_delay -clock ckref -min 0.1 $register_inputs
set_output_delay -clock ckref -max 2.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock ckref -min 0.0 [get_ports {reg_rdata[*]}]

# Sequencer outputs to the divider and the DCO bank
set ckref_outputs [get_ports {restart band[*] locked cal_failed}]
set_output_delay -clock ckref -max 2.0 $ckref_outputs
set_output_delay -clock ckref -min 0.0 $ckref_outputs

# BBPD sign, resolved about 1 ns after FB rises and held until the next comparison
set_input_delay -clock fb -max 1.0 [get_ports early]
set_input_delay -clock fb -min 0.0 [get_ports early]

# P and the group are read by the divider cells during the FB cycle that follows
set_output_delay -clock fb -max 3.0 [get_ports {p[*] g[*]}]
set_output_delay -clock fb -min 0.0 [get_ports {p[*] g[*]}]

# The tank retunes at any time, so the DCO codes get a whole CKL cycle
set_output_delay -clock fb -clock_fall -max 1.0 [get_ports {fine[*] prop[*]}]
set_output_delay -clock fb -clock_fall -min 0.0 [get_ports {fine[*] prop[*]}]

# The DTC takes its code on CKD rising, which comes with FB rising in lock
set_output_delay -clock fb -max 0.3 [get_ports {dtc[*]}]
set_output_delay -clock fb -min 0.0 [get_ports {dtc[*]}]

# Crossings from CKREF to CKL

# The first stage of the request synchroniser and the Gray-coded reference count.
# One CKL period keeps the Gray bits within one code of each other. Synthesis merges the
# Gray code's top bit with the binary count's, so that register is named here too.
set ckref_to_ckl_sync [get_cells {crossing.request* lock.reference_gray* lock.reference_count[7]*}]
set_max_delay 6.0 -ignore_clock_latency -from $ckref_to_ckl_sync -to [get_clocks fb]
set_false_path -hold -from $ckref_to_ckl_sync -to [get_clocks fb]

# The shadow is still from the launch until the acknowledge returns, and the copy takes
# it two CKL edges after the request reaches the synchroniser.
set shadow [get_cells {crossing.shadow*}]
set_max_delay 6.0 -ignore_clock_latency -from $shadow -to [get_cells {crossing.copy*}]
set_false_path -hold -from $shadow -to [get_cells {crossing.copy*}]

# Settings that reach the CKL side through the direct path of the handshake, the restart
# and the CKL-side clear. The datapath reads the direct path only while restart holds FB
# still, and the first CKL after the release comes more than a CKREF period after the last
# change. The fine code's snapshot enters the settings in the sequencer, so it counts here.
# The PI filter's acquisition registers also take the shadow, on the copy's edge, through
# the handshake's next settings, and it has then been still for two CKL periods.
set quasi_static [get_cells {crossing.shadow* registers.* control.* snapshot.value_ckref*}]
set_max_delay 8.0 -ignore_clock_latency -from $quasi_static -to [get_clocks fb]
set_false_path -hold -from $quasi_static -to [get_clocks fb]

# The external reset is asynchronous to both clocks
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The handshake's loaded flag rises on the CKL edge at which the copy takes the shadow, so
# the settings mux it selects keeps its value, and its paths get two CKL cycles. The same
# holds for the PI filter's acquisition terms, whose registers take on that edge the value
# that the CKREF side gave them before it, since the gears have not moved yet.
# Synthesis names the flag's flop after the ready output that it drives, so both names are given.
set loaded_flag [get_cells {crossing.loaded* crossing.ready*}]
set_multicycle_path -setup 2 -from $loaded_flag -to [get_clocks fb]
set_multicycle_path -hold 1 -from $loaded_flag -to [get_clocks fb]

# The gain control's Kp reaches the PI filter's sums only through the terms of the first CKL
# after a release, read while the loaded flag is low; on every other CKL the filter reads Ki
# from registers that took the Kp of the CKL before. Kp changes only on CKL, and CKL stood
# still for the restart, a CKREF period or more, before that first edge, so the path has two.
set kp_register [get_cells {loop_gain.kp*}]
set filter_sums [get_cells {datapath.filter.fine_reg* datapath.filter.integral* datapath.filter.residue*}]
set_multicycle_path -setup 2 -from $kp_register -to $filter_sums
set_multicycle_path -hold 1 -from $kp_register -to $filter_sums

# Before the second CKL after a clear the DTC port shows the start code, formed from the
# settings without a register. The copy takes the shadow on the first CKL, the same edge at
# which the settings mux turns to it from the direct path, which holds the same value. It
# changes again only through a handshake, which takes more than one CKL, and from the
# second CKL the port shows the register. The LMS gain can change on the first CKL, and the
# start code is formed from the gain that the LMS holds after that edge, so it keeps its value
# there too (the logic bench checks it at every first CKL).
set_false_path -from [get_cells {crossing.copy*}] -to [get_ports {dtc[*]}]
set_false_path -from [get_cells {dtc_calibration.gain* dtc_calibration.epoch_seen*}] -to [get_ports {dtc[*]}]

# P and the group show the start modulus, also without a register, until the first FB rising
# edge after a clear. Restart holds FB low, so that edge comes before the first CKL, which
# is the first edge at which the copy can change.
set_false_path -from [get_cells {crossing.copy*}] -to [get_ports {p[*] g[*]}]
# The same holds for every CKL register: the only paths from them to the ports pass through
# the start modulus, since the divider control's own registers take FB rising.
set_false_path -fall_from [get_clocks fb] -to [get_ports {p[*] g[*]}]

# Crossings from CKL and FB to CKREF

# First stages of the two-flop synchronisers, the toggles and the Gray-coded FB count
set ckref_sync_first [get_cells {crossing.acknowledge_sync[0]* *_sync.first* snapshot.toggle_sync[0]* \
    lock.toggle_sync[0]* search.gray_first*}]
set_max_delay 6.0 -ignore_clock_latency -from [get_clocks fb] -to $ckref_sync_first
set_false_path -hold -from [get_clocks fb] -to $ckref_sync_first

# The snapshot is still for a CKREF cycle or more when the CKREF side copies it
set_max_delay 8.0 -ignore_clock_latency -from [get_cells {snapshot.snapshot*}] -to [get_cells {snapshot.value_ckref*}]
set_false_path -hold -from [get_cells {snapshot.snapshot*}] -to [get_cells {snapshot.value_ckref*}]
