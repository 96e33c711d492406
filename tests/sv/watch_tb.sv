// Known sequences through the phase watch

`timescale 1ns/1fs

module watch_tb;

    logic clk = 1'b0;
    logic arm = 1'b0;
    logic check_duty = 1'b0;
    longint pairs = 0;
    real phase_error = 0.0;
    real duty_p = 50.0;
    real duty_n = 50.0;
    logic lol = 1'b0;
    real settle_ns, longest_ns;
    int lol_count;
    longint missing;

    recolo_watch #(.LIMIT(10e-12)) watch (.*);

    always #2 clk = !clk;

    // one reference cycle with a PFD pair of the given error
    task automatic cycle(input real error_ps);
        @(negedge clk);
        phase_error = error_ps * 1e-12;
        pairs++;
    endtask

    task automatic run(input real error_ps, input int count);
        repeat (count) cycle(error_ps);
    endtask

    task automatic start();
        @(negedge clk);
        arm = 1'b0;
        @(negedge clk);
        arm = 1'b1;
    endtask

    initial begin
        // two runs over the limit, the longer second, then first, and of both signs
        start();
        run(0.0, 10); run(20.0, 5); run(0.0, 10); run(-15.0, 12); run(3.0, 10);
        $display("longest_second = %.3f", longest_ns);
        start();
        run(0.0, 10); run(-15.0, 12); run(0.0, 10); run(20.0, 5); run(3.0, 10);
        $display("longest_first = %.3f", longest_ns);

        // exactly at the limit counts as over it
        start();
        run(0.0, 3); run(10.0, 4); run(9.99, 6);
        $display("longest_at_limit = %.3f", longest_ns);

        // settling from the arming edge, by phase alone and then with duty held off
        start();
        run(40.0, 30); run(2.0, 50);
        $display("settle_phase = %.3f", settle_ns);
        start();
        check_duty = 1'b1;
        duty_p = 47.0;
        run(40.0, 30);
        run(2.0, 10);
        duty_p = 50.0;
        duty_n = 52.5;
        run(2.0, 10);
        duty_n = 51.0;
        run(2.0, 40);
        $display("settle_duty = %.3f", settle_ns);
        check_duty = 1'b0;

        // cycles without a pair count as over the limit
        start();
        run(0.0, 5);
        repeat (7) @(negedge clk);
        run(0.0, 5);
        $display("longest_missing = %.3f", longest_ns);
        $display("missing = %0d", missing);

        // never settled
        start();
        run(25.0, 20);
        $display("settle_never = %.3f", settle_ns);

        // lol rises
        start();
        run(0.0, 2); lol = 1'b1; run(0.0, 3); lol = 1'b0; run(0.0, 2); lol = 1'b1; run(0.0, 2);
        $display("lol_count = %0d", lol_count);
        $finish;
    end

endmodule
