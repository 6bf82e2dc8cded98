# A held quiet line beside the last 30% of a long victim, with the aggressor near the victim's driver, so
# that the quiet line's capacitance sits behind most of the victim's resistance
name: quiet_receiver_end
sections: 20
layer: met1
width_um: 0.14
victim:
  track: 0
  driver: {cell: sky130_fd_sc_hd__buf_8, output: X, input: A}
  receiver: {cell: sky130_fd_sc_hd__inv_2, input: A}
  length_um: 1200
aggressors:
  - name: agg
    role: active
    track: 1
    driver: {cell: sky130_fd_sc_hd__buf_8, output: X, input: A}
    receiver: {cell: sky130_fd_sc_hd__inv_2, input: A}
    spacing_um: 0.28
    length_um: 280
    coupled: [0.0, 0.2]
  - name: quiet
    role: quiet
    track: -1
    driver: {cell: sky130_fd_sc_hd__inv_2, output: Y, input: A}
    receiver: {cell: sky130_fd_sc_hd__inv_2, input: A}
    spacing_um: 0.14
    coupled: [0.7, 1.0]
stimulus:
  aggressor_slew_ps: {range: [20, 40]}
  victim_slew_ps: 100
  offset_ps: 0
