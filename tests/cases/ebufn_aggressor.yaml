# victim_2agg with its switching aggressor driven by ebufn_2, without the branch and the quiet neighbour
name: ebufn_aggressor
sections: 8
layer: met1
width_um: 0.14
victim:
  track: 0
  driver: {cell: sky130_fd_sc_hd__a21oi_1, output: Y, input: B1, tie: {A1: 1, A2: 0}}
  receiver: {cell: sky130_fd_sc_hd__inv_2, input: A}
  length_um: {range: [50, 130]}
aggressors:
  - name: agg
    role: active
    track: 1
    driver: {cell: sky130_fd_sc_hd__ebufn_2, output: Z, input: A, tie: {TE_B: 0}}
    receiver: {cell: sky130_fd_sc_hd__nand3_2, input: A, tie: {B: 1, C: 1}}
    spacing_um: {range: [0.14, 0.42]}
    coupled: [0.25, 0.75]
stimulus:
  aggressor_slew_ps: {range: [20, 400]}
  victim_slew_ps: 100
  offset_ps: 0
