# quiet_shielded with its aggressor at the narrowest spacing of that file's range, where the closed form reads highest
name: quiet_shielded_narrow
sections: 20
layer: met1
width_um: 0.14
victim:
  track: 0
  driver: {cell: sky130_fd_sc_hd__buf_8, output: X, input: A}
  receiver: {cell: sky130_fd_sc_hd__inv_2, input: A}
  length_um: {range: [1100, 1300]}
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
    driver: {cell: sky130_fd_sc_hd__a21oi_1, output: Y, input: B1, tie: {A1: 1, A2: 0}}
    receiver: {cell: sky130_fd_sc_hd__inv_2, input: A}
    spacing_um: 0.14
    coupled: [0.0, 1.0]
stimulus:
  aggressor_slew_ps: {range: [20, 40]}
  victim_slew_ps: 100
  offset_ps: 0
