module easel_octet_model (input logic [14:0] code);
  function automatic real gain_db(input real f_rf)
    return 0.0;
  endfunction
endmodule
