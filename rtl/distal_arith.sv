// Ripple, carry-save and carry-out arithmetic shared by the DISTAL logic.
package distal_arith;

  // RIPPLE CHAINS
  // Sums and differences are written as ripple chains, two XOR gates and one
  // multiplexer a bit, where the generic adder would build a carry tree. The
  // flow maps each bit to a full adder cell of about 1 ns at the slow corner,
  // so no chain of more than a few bits may sit in one cycle.
  function automatic logic [20:0] add(input logic [19:0] a, b, input logic carry);
    logic [20:0] sum;
    for (int i = 0; i < 20; i++) begin
      sum[i] = a[i] ^ b[i] ^ carry;
      carry  = a[i] ^ b[i] ? carry : a[i];
    end
    sum[20] = carry;
    return sum;
  endfunction

  // {borrow, a - b}
  function automatic logic [20:0] subtract(input logic [19:0] a, b);
    logic [20:0] difference;
    logic        borrow;
    borrow = 1'b0;
    for (int i = 0; i < 20; i++) begin
      difference[i] = a[i] ^ b[i] ^ borrow;
      borrow        = a[i] ^ b[i] ? b[i] : borrow;
    end
    difference[20] = borrow;
    return difference;
  endfunction

  function automatic logic [9:0] increment(input logic [9:0] a);
    logic [9:0] sum;
    logic       carry;
    carry = 1'b1;
    for (int i = 0; i < 10; i++) begin
      sum[i] = a[i] ^ carry;
      carry  = a[i] & carry;
    end
    return sum;
  endfunction

  function automatic logic [9:0] decrement(input logic [9:0] a);
    logic [9:0] difference;
    logic       borrow;
    borrow = 1'b1;
    for (int i = 0; i < 10; i++) begin
      difference[i] = a[i] ^ borrow;
      borrow        = !a[i] & borrow;
    end
    return difference;
  endfunction

  // CARRY-SAVE ROW
  // {carry vector, sum vector} of three 20-bit words, the carries one place
  // up with carry_in at bit 0, so that a + b + c + carry_in = sum + carries.
  function automatic logic [40:0] save(input logic [19:0] a, b, c, input logic carry_in);
    logic [20:0] carries;
    carries = {(a & b) | (a & c) | (b & c), carry_in};
    return {carries, a ^ b ^ c};
  endfunction

  // CARRY OUT
  // Carry out of a + b over 20 bits from a balanced tree of generate and
  // propagate pairs, five levels deep. No sum bit is formed, so the flow
  // cannot fold the tree back into a ripple of full adders.
  function automatic logic carry_out(input logic [19:0] a, b);
    logic [19:0] generate_bits, propagate_bits;
    int          count;
    generate_bits  = a & b;
    propagate_bits = a | b;
    count          = 20;
    for (int level = 0; level < 5; level++) begin
      for (int i = 0; i < 10; i++)
        if (2 * i + 1 < count) begin
          generate_bits[i]  = generate_bits[2 * i + 1] | propagate_bits[2 * i + 1] & generate_bits[2 * i];
          propagate_bits[i] = propagate_bits[2 * i + 1] & propagate_bits[2 * i];
        end else if (2 * i < count) begin
          generate_bits[i]  = generate_bits[2 * i];
          propagate_bits[i] = propagate_bits[2 * i];
        end
      count = (count + 1) / 2;
    end
    return generate_bits[0];
  endfunction

endpackage
