// 16-bit latch word on WEFT cells

module word16 (d, q, clk_a, clk_b, clk_sel, read_enable);
  input [15:0] d;
  output [15:0] q;
  input clk_a, clk_b, clk_sel, read_enable;

  wire [15:0] data, stored;
  wire select, read, clock;

  // Clock select and read enable
  sg13g2_buf_1 select_buffer (.A(clk_sel), .X(select));
  weft_ckmux2_2 clock_mux (.A0(clk_a), .A1(clk_b), .S(select), .X(clock));
  sg13g2_buf_1 read_buffer (.A(read_enable), .X(read));

  // Input buffers
  sg13g2_buf_1 data_buffer_0 (.A(d[0]), .X(data[0]));
  sg13g2_buf_1 data_buffer_1 (.A(d[1]), .X(data[1]));
  sg13g2_buf_1 data_buffer_2 (.A(d[2]), .X(data[2]));
  sg13g2_buf_1 data_buffer_3 (.A(d[3]), .X(data[3]));
  sg13g2_buf_1 data_buffer_4 (.A(d[4]), .X(data[4]));
  sg13g2_buf_1 data_buffer_5 (.A(d[5]), .X(data[5]));
  sg13g2_buf_1 data_buffer_6 (.A(d[6]), .X(data[6]));
  sg13g2_buf_1 data_buffer_7 (.A(d[7]), .X(data[7]));
  sg13g2_buf_1 data_buffer_8 (.A(d[8]), .X(data[8]));
  sg13g2_buf_1 data_buffer_9 (.A(d[9]), .X(data[9]));
  sg13g2_buf_1 data_buffer_10 (.A(d[10]), .X(data[10]));
  sg13g2_buf_1 data_buffer_11 (.A(d[11]), .X(data[11]));
  sg13g2_buf_1 data_buffer_12 (.A(d[12]), .X(data[12]));
  sg13g2_buf_1 data_buffer_13 (.A(d[13]), .X(data[13]));
  sg13g2_buf_1 data_buffer_14 (.A(d[14]), .X(data[14]));
  sg13g2_buf_1 data_buffer_15 (.A(d[15]), .X(data[15]));

  // Storage latches
  weft_pdice_lat_1 latch_0 (.D(data[0]), .CK(clock), .Q(stored[0]));
  weft_pdice_lat_1 latch_1 (.D(data[1]), .CK(clock), .Q(stored[1]));
  weft_pdice_lat_1 latch_2 (.D(data[2]), .CK(clock), .Q(stored[2]));
  weft_pdice_lat_1 latch_3 (.D(data[3]), .CK(clock), .Q(stored[3]));
  weft_pdice_lat_1 latch_4 (.D(data[4]), .CK(clock), .Q(stored[4]));
  weft_pdice_lat_1 latch_5 (.D(data[5]), .CK(clock), .Q(stored[5]));
  weft_pdice_lat_1 latch_6 (.D(data[6]), .CK(clock), .Q(stored[6]));
  weft_pdice_lat_1 latch_7 (.D(data[7]), .CK(clock), .Q(stored[7]));
  weft_pdice_lat_1 latch_8 (.D(data[8]), .CK(clock), .Q(stored[8]));
  weft_pdice_lat_1 latch_9 (.D(data[9]), .CK(clock), .Q(stored[9]));
  weft_pdice_lat_1 latch_10 (.D(data[10]), .CK(clock), .Q(stored[10]));
  weft_pdice_lat_1 latch_11 (.D(data[11]), .CK(clock), .Q(stored[11]));
  weft_pdice_lat_1 latch_12 (.D(data[12]), .CK(clock), .Q(stored[12]));
  weft_pdice_lat_1 latch_13 (.D(data[13]), .CK(clock), .Q(stored[13]));
  weft_pdice_lat_1 latch_14 (.D(data[14]), .CK(clock), .Q(stored[14]));
  weft_pdice_lat_1 latch_15 (.D(data[15]), .CK(clock), .Q(stored[15]));

  // Read gates
  sg13g2_and2_1 read_gate_0 (.A(stored[0]), .B(read), .X(q[0]));
  sg13g2_and2_1 read_gate_1 (.A(stored[1]), .B(read), .X(q[1]));
  sg13g2_and2_1 read_gate_2 (.A(stored[2]), .B(read), .X(q[2]));
  sg13g2_and2_1 read_gate_3 (.A(stored[3]), .B(read), .X(q[3]));
  sg13g2_and2_1 read_gate_4 (.A(stored[4]), .B(read), .X(q[4]));
  sg13g2_and2_1 read_gate_5 (.A(stored[5]), .B(read), .X(q[5]));
  sg13g2_and2_1 read_gate_6 (.A(stored[6]), .B(read), .X(q[6]));
  sg13g2_and2_1 read_gate_7 (.A(stored[7]), .B(read), .X(q[7]));
  sg13g2_and2_1 read_gate_8 (.A(stored[8]), .B(read), .X(q[8]));
  sg13g2_and2_1 read_gate_9 (.A(stored[9]), .B(read), .X(q[9]));
  sg13g2_and2_1 read_gate_10 (.A(stored[10]), .B(read), .X(q[10]));
  sg13g2_and2_1 read_gate_11 (.A(stored[11]), .B(read), .X(q[11]));
  sg13g2_and2_1 read_gate_12 (.A(stored[12]), .B(read), .X(q[12]));
  sg13g2_and2_1 read_gate_13 (.A(stored[13]), .B(read), .X(q[13]));
  sg13g2_and2_1 read_gate_14 (.A(stored[14]), .B(read), .X(q[14]));
  sg13g2_and2_1 read_gate_15 (.A(stored[15]), .B(read), .X(q[15]));
endmodule
