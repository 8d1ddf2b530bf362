// rk_aon ROM contents (16 words x 8 bits): wake-up schedule presets and an ID.
// Shared by the design (which picks rk_rom1 / rk_rom0 per bit) and the testbench.
function [7:0] rk_aon_rom_word(input integer w);
  case (w)
    0: rk_aon_rom_word = 8'h52;   // 'R'
    1: rk_aon_rom_word = 8'h4b;   // 'K'
    2: rk_aon_rom_word = 8'h01;   // version
    3: rk_aon_rom_word = 8'h10;   // default period
    4: rk_aon_rom_word = 8'h20;
    5: rk_aon_rom_word = 8'h40;
    6: rk_aon_rom_word = 8'h80;
    7: rk_aon_rom_word = 8'hff;
    8: rk_aon_rom_word = 8'h00;
    9: rk_aon_rom_word = 8'h5a;
    10: rk_aon_rom_word = 8'ha5;
    11: rk_aon_rom_word = 8'h3c;
    12: rk_aon_rom_word = 8'hc3;
    13: rk_aon_rom_word = 8'h0f;
    14: rk_aon_rom_word = 8'hf0;
    15: rk_aon_rom_word = 8'h96;
    default: rk_aon_rom_word = 8'h00;
  endcase
endfunction
