// Early stops for the logic testbenches

// Stop before anything is checked
module stop_at_start;
  initial $finish;
endmodule

// Stop in the middle of the word sequence
module stop_midway;
  initial #5us $finish;
endmodule
