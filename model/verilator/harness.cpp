// Runs the column model over a list of rows and writes one code a row.
// rows file: little-endian records of int32 column, int32 trim, double vrst, double vsig
// codes file: int16 a row, -1 where no VALID came
#include <cstdio>
#include <cstdint>
#include <cstdlib>
#include <vector>
#include <memory>
#include "Vdaylight_sar_model.h"
#include "verilated.h"

struct Row {
    int32_t column;
    int32_t trim;
    double vrst;
    double vsig;
};

int main(int argc, char** argv) {
    const char* rows_path = nullptr;
    const char* codes_path = nullptr;
    for (int i = 1; i < argc; i++) {
        std::string arg = argv[i];
        if (arg.rfind("+rows=", 0) == 0) rows_path = argv[i] + 6;
        if (arg.rfind("+codes=", 0) == 0) codes_path = argv[i] + 7;
    }
    if (!rows_path || !codes_path) {
        std::fprintf(stderr, "harness: give +rows=FILE and +codes=FILE\n");
        return 2;
    }

    std::FILE* in = std::fopen(rows_path, "rb");
    if (!in) {
        std::fprintf(stderr, "harness: can't open %s\n", rows_path);
        return 2;
    }
    std::vector<Row> rows;
    Row row;
    while (std::fread(&row, sizeof(Row), 1, in) == 1) rows.push_back(row);
    std::fclose(in);
    if (rows.empty()) {
        std::fprintf(stderr, "harness: no rows in %s\n", rows_path);
        return 2;
    }

    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto model = std::make_unique<Vdaylight_sar_model>(context.get());

    auto half_cycle = [&]() {
        model->clk = !model->clk;
        model->eval();
    };

    // reset with the clock running and ROW_START already high
    // The logic ignores ROW_START until the fourth rising edge after RST_N rises, so the
    // first row samples VRST for two cycles like every other.
    model->clk = 0;
    model->rst_n = 0;
    model->row_start = 1;
    model->trim = rows[0].trim;
    model->column = rows[0].column;
    model->vin = rows[0].vrst;
    model->eval();
    for (int i = 0; i < 8; i++) half_cycle();
    model->rst_n = 1;

    // back-to-back rows: ROW_START stays high, so each row starts in c24 of the last
    std::vector<int16_t> codes(rows.size(), -1);
    size_t index = 0;
    bool signal_phase = false;
    int idle_edges = 0;
    while (index < rows.size()) {
        bool sample_before = model->sample;
        bool valid_before = model->valid;
        half_cycle();
        idle_edges++;
        if (sample_before && !model->sample && !signal_phase) {
            model->vin = rows[index].vsig;
            signal_phase = true;
        }
        if (!valid_before && model->valid) {
            codes[index] = model->dcds;
            index++;
            signal_phase = false;
            idle_edges = 0;
            if (index < rows.size()) {
                model->column = rows[index].column;
                model->trim = rows[index].trim;
                model->vin = rows[index].vrst;
            }
        }
        if (idle_edges > 200) {
            std::fprintf(stderr, "harness: no VALID for row %zu\n", index);
            return 1;
        }
    }
    model->final();

    std::FILE* out = std::fopen(codes_path, "wb");
    if (!out || std::fwrite(codes.data(), sizeof(int16_t), codes.size(), out) != codes.size()) {
        std::fprintf(stderr, "harness: can't write %s\n", codes_path);
        return 2;
    }
    std::fclose(out);
    return 0;
}
