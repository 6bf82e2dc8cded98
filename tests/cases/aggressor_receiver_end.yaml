# An aggressor beside the far part of a long victim, with a branch near its own end, so that the glitch
# reaches the victim's driver through most of the victim's resistance
name: aggressor_receiver_end
sections: 20
layer: met1
width_um: 0.14
victim:
  track: 0
  driver: {cell: sky130_fd_sc_hd__buf_8, output: X, input: A}
  receiver: {cell: sky130_fd_sc_hd__inv_2, input: A}
  length_um: {range: [300, 1300]}
aggressors:
  - name: agg
    role: active
    track: 1
    driver: {cell: sky130_fd_sc_hd__buf_8, output: X, input: A}
    receiver: {cell: sky130_fd_sc_hd__inv_2, input: A}
    spacing_um: 0.28
    coupled: [0.6, 1.0]
    branch: {at: 0.9, length_um: 300, receiver: {cell: sky130_fd_sc_hd__inv_2, input: A}}
stimulus:
  aggressor_slew_ps: {range: [20, 40]}
  victim_slew_ps: 100
  offset_ps: 0
