# CLOCKS
create_clock -name ref_clk -period 6.4 [get_ports ref_clk]
create_clock -name done -period 30.0 [get_ports done]

# cnt[4], at most 1.6 GHz / 16, clocks the count extension on its falling edge and is data to the
# comparators and the capture as well. Its clock is put on the extension's clock pins, because on the
# port it would make the comparators' nets a clock tree.
create_clock -name cnt4_port -period 10.0 [get_ports {cnt[4]}]
set extension [all_registers -clock cnt4_port -clock_pins]
delete_clock [get_clocks cnt4_port]
create_clock -name cnt4 -period 10.0 $extension

# Every crossing between these clocks is held static by the sequence, so none is timed. The ring stops
# one reference cycle before READ samples the count, done captures count and latches after the ring has
# stopped, and ready settles before the first conversion. The two edges of ref_clk are one clock.
set_clock_groups -asynchronous -group ref_clk -group done -group cnt4

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# en is the asynchronous reset, synchronised for the sequencer; rst clears the extension while the ring is held.
set_false_path -from [get_ports {en rst}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_input_delay -clock ref_clk 1.28 [get_ports cal]

# The count and the phase latches settle at least 1.4 ns before done and hold at least 1 ns after it.
set_input_delay -clock done -max 28.6 [get_ports {ck0 cnt[*] lat[*]}]
set_input_delay -clock done -min 1.0 [get_ports {ck0 cnt[*] lat[*]}]

# OUTPUTS
set_load 0.003 [all_outputs]
set_output_delay -clock ref_clk 1.28 [get_ports {aen pre iso cpen up dn half mode cstart cstop ready band[*]}]
set_output_delay -clock done 20.0 [get_ports {code[*] ovf}]
