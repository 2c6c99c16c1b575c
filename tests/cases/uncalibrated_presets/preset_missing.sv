module cal_logic #(
    parameter int WIDTH = 9
) ();
endmodule
