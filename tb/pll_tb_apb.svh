// Testbench APB tasks

// The including module declares clk, psel, penable, pwrite, paddr, pwdata,
// prdata, pready, pslverr and case_errors.

// One APB transfer, starting just after a rising edge
task automatic apb_transfer(input bit write, input logic [7:0] address, input logic [31:0] data,
                            output logic [31:0] read_data, output bit error);
    @(posedge clk);
    #100;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
    @(posedge clk);
    #100;
    penable = 1'b1;
    do @(posedge clk); while (!pready);
    read_data = prdata;
    error     = pslverr;
    #100;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
endtask

task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output bit error);
    logic [31:0] ignored;
    apb_transfer(1'b1, address, data, ignored, error);
endtask

task automatic apb_read(input logic [7:0] address, output logic [31:0] data, output bit error);
    apb_transfer(1'b0, address, '0, data, error);
endtask

// Write and require no error
task automatic write_register(input logic [7:0] address, input logic [31:0] data);
    bit error;
    apb_write(address, data, error);
    if (error) begin
        case_errors++;
        $display("  unexpected PSLVERR writing 0x%0h to 0x%02h", data, address);
    end
endtask

// Read and require no error
task automatic read_register(input logic [7:0] address, output logic [31:0] data);
    bit error;
    apb_read(address, data, error);
    if (error) begin
        case_errors++;
        $display("  unexpected PSLVERR reading 0x%02h", address);
    end
endtask
