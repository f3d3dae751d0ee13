// Figure printer for the runner tests
module figure_tb;
    parameter int COUNT = 3;
    parameter bit FINISH = 1;

    initial begin
        $display("errors = %0d", COUNT);
        if (FINISH)
            $finish;
    end
endmodule
