// Serial multiplier and divider test
`timescale 1ns / 1ps

module arithmetic_test;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        multiply_start = 1'b0;
    logic        divide_start = 1'b0;
    logic [11:0] multiplier;
    logic [13:0] multiplicand;
    logic [25:0] addend;
    logic        multiply_done;
    logic [25:0] product;
    logic [33:0] numerator;
    logic [33:0] denominator;
    logic        divide_done;
    logic [33:0] quotient;
    int          failures = 0;
    int          seed = 7;

    serial_multiplier #(.A_WIDTH(12), .B_WIDTH(14), .WIDTH(26)) multiply (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (multiply_start),
        .multiplier   (multiplier),
        .multiplicand (multiplicand),
        .addend       (addend),
        .done         (multiply_done),
        .product      (product)
    );

    serial_divider #(.WIDTH(34)) divide (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (denominator),
        .done        (divide_done),
        .quotient    (quotient)
    );

    always #10 clk = ~clk;

    task automatic check_product(input int a, input int b, input int c);
        longint expected = longint'(a) * b + c;
        @(negedge clk);
        multiplier = 12'(a);
        multiplicand = 14'(b);
        addend = 26'(c);
        multiply_start = 1'b1;
        @(negedge clk) multiply_start = 1'b0;
        @(posedge multiply_done) #1;
        if (product !== 26'(expected)) begin
            failures++;
            $display("arithmetic_test: FAILED %0d * %0d + %0d gave %0d", a, b, c, product);
        end
    endtask

    task automatic check_quotient(input longint n, input longint d);
        longint expected = n / d;
        @(negedge clk);
        numerator = 34'(n);
        denominator = 34'(d);
        divide_start = 1'b1;
        @(negedge clk) divide_start = 1'b0;
        @(posedge divide_done) #1;
        if (quotient !== 34'(expected)) begin
            failures++;
            $display("arithmetic_test: FAILED %0d / %0d gave %0d", n, d, quotient);
        end
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Check known answers, with operands in both orders and a factor of 2
        $display("arithmetic_test: known answers");
        check_product(1078, 999, 0);
        check_product(999, 1078, 0);
        check_product(2 * 1000, 999, 0);
        check_product(4095, 16383, 0);
        check_product(54, 4995, 40448);
        check_quotient(64'd79 << 24, 1078 * 999);
        check_quotient(64'd269730 + 64'd40448, 64'd80896);
        check_quotient(64'd17179869183, 1);
        check_quotient(5, 10);
        check_quotient(10, 5);

        // Check random operands from a fixed seed
        $display("arithmetic_test: 200 random operands");
        void'($urandom(seed));
        for (int trial = 0; trial < 100; trial++)
            check_product($urandom % 4096, $urandom % 16384, $urandom % 524288);
        for (int trial = 0; trial < 100; trial++)
            check_quotient({$urandom, $urandom} % 64'd17179869184, 1 + ($urandom % 67108863));

        $display("arithmetic_failures = %0d", failures);
        $finish;
    end

endmodule
