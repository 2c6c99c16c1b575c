module cal_logic #(
    parameter logic [8:0] TRIM_PRESET = 9'd125,
    parameter logic [8:0] TRIM_PRESET = 9'd7
) ();
endmodule
