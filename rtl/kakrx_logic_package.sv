// Functions shared by the logic modules
package kakrx_logic_package;

  // ones in a word
  function automatic logic [6:0] ones64(input logic [63:0] value);
    ones64 = '0;
    for (int index = 0; index < 64; index++)
      ones64 = ones64 + 7'(value[index]);
  endfunction

  function automatic logic [5:0] ones32(input logic [31:0] value);
    ones32 = '0;
    for (int index = 0; index < 32; index++)
      ones32 = ones32 + 6'(value[index]);
  endfunction

  function automatic logic [3:0] ones8(input logic [7:0] value);
    ones8 = '0;
    for (int index = 0; index < 8; index++)
      ones8 = ones8 + 4'(value[index]);
  endfunction

  // The history holds the last 31 bits of the stream, history[30] the newest. PRBS7 is
  // r[n] = r[n-7] ^ r[n-6] and PRBS31 is r[n] = r[n-31] ^ r[n-28], as the bench transmitter.

  // next 64 bits of the sequence, word[0] first
  function automatic logic [63:0] prbs_extend(input logic [30:0] history, input logic order31);
    logic [94:0] stream;
    stream = {64'b0, history};
    for (int index = 0; index < 64; index++)
      stream[31 + index] = order31 ? stream[index] ^ stream[index + 3]
                                   : stream[index + 24] ^ stream[index + 25];
    return stream[94:31];
  endfunction

  // each bit of a received word predicted from the received bits before it
  function automatic logic [63:0] prbs_predict(input logic [63:0] word, input logic [30:0] history,
                                               input logic order31);
    logic [94:0] stream;
    stream = {word, history};
    for (int index = 0; index < 64; index++)
      prbs_predict[index] = order31 ? stream[index] ^ stream[index + 3]
                                    : stream[index + 24] ^ stream[index + 25];
  endfunction

  // state of the sequence (last 7 or 31 bits) is all zero
  function automatic logic prbs_zero_state(input logic [30:0] history, input logic order31);
    return order31 ? history == '0 : history[30:24] == '0;
  endfunction

endpackage
