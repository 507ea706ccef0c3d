// Pulse window delay chain

module numira_delay_window (
  input  logic a,
  output logic x
);

  logic middle;

  // Keep both cells through synthesis and placement because nothing else sets the window.
  (* keep, dont_touch *)
  sky130_fd_sc_hd__dlygate4sd3_1 first_stage (
    .A(a),
    .X(middle)
  );

  (* keep, dont_touch *)
  sky130_fd_sc_hd__dlygate4sd2_1 second_stage (
    .A(middle),
    .X(x)
  );

endmodule
