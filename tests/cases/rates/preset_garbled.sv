// Test input for tests/test_rates.py: the preset function of the controller's table with an entry garbled and another given twice

package rouqa_tables;

  localparam int PRESET_BITS = 6;

  // ILFD preset by rate (0 = 2.4 GHz, 1 = 2.8 GHz, 2 = 3.2 GHz) and band found
  function automatic logic [PRESET_BITS-1:0] preset_code(input logic [1:0] rate, input logic [3:0] band);
    case ({rate, band})
      {2'd0, 4'd0}: return 6'd10;
      {2'd0, 4'd1}: return 6'd10;
      {2'd0, 4'd2}: return 6'd10;
      {2'd0, 4'd3}: return 6'd10;
      {2'd0, 4'd3}: return 6'd11;
      {2'd0, 4'd4}: return 6'd9;
      {2'd0, 4'd5}: return 6'd9;
      {2'd0, 4'd6}: return 6'd9;
      {2'd0, 4'd7}: return 6'd8;
      {2'd0, 4'd8}: return 6'd8;
      {2'd0, 4'd9}: return 6'd8;
      {2'd0, 4'd10}: return 6'd7;
      {2'd0, 4'd11}: return 6'd7;
      {2'd0, 4'd12}: return 6'd7;
      {2'd0, 4'd13}: return 6'd7;
      {2'd0, 4'd14}: return 6'd7;
      {2'd0, 4'd15}: return 6'd7;
      {2'd1, 4'd0}: return 6'd15;
      {2'd1, 4'd1}: return 6'd15;
      {2'd1, 4'd2}: return 6'd14;
      {2'd1, 4'd3}: return 6'd13;
      {2'd1, 4'd4}: return 6'd13;
      {2'd1, 4'd5}: return 6'd12;
      {2'd1, 4'd6}: return 6'd11;
      {2'd1, 4'd7}: return 6'd10;
      {2'd1, 4'd8}: return 6'd9;
      {2'd1, 4'd9}: return 6'd9;
      {2'd1, 4'd10}: return 6'd9;
      {2'd1, 4'd11}: return 6'd9;
      {2'd1, 4'd12}: return 6'd8;
      {2'd1, 4'd13}: return 6'd8;
      {2'd1, 4'd14}: return 6'd8;
      {2'd1, 4'd15}: return 6'd8;
      {2'd2, 4'd0}: return 6'd36;
      {2'd2, 4'd1}: return 6'd32;
      {2'd2, 4'd2}: return 6'd28;
      {2'd2, 4'd3}: return 6'd24;
      {2'd2, 4'd4}: return 6'd20;
      {2'd2, 4'd5}: return 6'd16;
      {2'd2, 4'd6}: return 6'd14;
      {2'd2, 4'd7}: return 6'd14;
      {2'd2, 4'd8}: return 6'd13;
      {2'd2, 4'd9}: return 6'dx3;
      {2'd2, 4'd10}: return 6'd12;
      {2'd2, 4'd11}: return 6'd12;
      {2'd2, 4'd12}: return 6'd11;
      {2'd2, 4'd13}: return 6'd11;
      {2'd2, 4'd14}: return 6'd11;
      {2'd2, 4'd15}: return 6'd11;
      default: return 6'd0;
    endcase
  endfunction

endpackage
