module logic_fatal;
  initial $fatal(1, "bench stopped");
endmodule
