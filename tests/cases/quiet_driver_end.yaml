# The mirror of quiet_receiver_end: the held quiet line lies beside the first 30% of the victim, next to
# the victim's driver and the aggressor
name: quiet_driver_end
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
    coupled: [0.0, 0.3]
stimulus:
  aggressor_slew_ps: {range: [20, 40]}
  victim_slew_ps: 100
  offset_ps: 0
