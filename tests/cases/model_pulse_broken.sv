// Pulse top with a syntax error.
module model_pulse;
  initial $display("peak_mv = 1.0")
endmodule
