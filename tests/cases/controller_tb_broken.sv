module controller_tb;
  initial begin
    failures = 0
  end
endmodule
