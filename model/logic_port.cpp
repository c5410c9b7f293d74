// The Verilated training logic behind the link's Logic interface

#include "link.hpp"

#include "Vdq_read_top.h"
#include "verilated.h"

#include <cstdint>

namespace lichen::model {

namespace {

// bits [lsb, lsb + width) of a Verilated port of any width
template <typename Port> std::uint32_t field(const Port& port, int lsb, int width)
{
    std::uint32_t value = 0;
    for (int b = 0; b < width; ++b) {
        int bit = lsb + b;
        std::uint32_t word;
        if constexpr (sizeof(Port) <= 8)
            word = static_cast<std::uint32_t>(static_cast<std::uint64_t>(port) >> (32 * (bit / 32)));
        else
            word = port[static_cast<std::size_t>(bit / 32)];
        value |= ((word >> (bit % 32)) & 1u) << b;
    }
    return value;
}

class VerilatedLogic final : public Logic {
public:
    VerilatedLogic() : context_(new VerilatedContext), top_(new Vdq_read_top(context_.get())) {}
    ~VerilatedLogic() override { top_->final(); }

    void reset() override
    {
        top_->clk = 0;
        top_->rst_n = 0;
        top_->reg_wr = 0;
        top_->reg_addr = 0;
        top_->reg_wdata = 0;
        top_->rd_cmd_in = 0;
        for (int w = 0; w < 4; ++w)
            top_->q[w] = 0;
        top_->eval();
        for (int n = 0; n < 4; ++n)
            tick();
        top_->rst_n = 1;
        top_->eval();
    }

    LogicOutputs outputs() const override
    {
        LogicOutputs out;
        out.read_command = top_->rd_cmd;
        for (int p = 0; p < pin_count; ++p) {
            auto index = static_cast<std::size_t>(p);
            out.hsel[index] = static_cast<int>(field(top_->hsel, 2 * p, 2));
            for (int k = 0; k < slicer_count; ++k)
                out.threshold[index][static_cast<std::size_t>(k)] = static_cast<int>(field(top_->thr, 24 * p + 6 * k, 6));
            out.deskew[index] = static_cast<int>(field(top_->deskew, 5 * p, 5));
            out.force[index] = field(top_->force_sel, p, 1) != 0;
            out.force_value[index] = field(top_->force_val, p, 1) != 0;
            out.word[index] = static_cast<std::uint16_t>(field(top_->word, 16 * p, 16));
        }
        out.strobe_code = top_->strobe_code;
        out.gate_pattern = top_->gpat;
        out.gate_load = top_->gload;
        out.word_valid = top_->word_valid;
        out.busy = top_->train_busy;
        out.done = top_->train_done;
        out.timeout = top_->train_timeout;
        return out;
    }

    void edge(const std::array<std::uint8_t, pin_count>& q, bool controller_read) override
    {
        for (int w = 0; w < 4; ++w) {
            std::uint32_t word = 0;
            for (int b = 0; b < 4; ++b)
                word |= static_cast<std::uint32_t>(q[static_cast<std::size_t>(4 * w + b)]) << (8 * b);
            top_->q[w] = word;
        }
        top_->rd_cmd_in = controller_read;
        tick();
        top_->reg_wr = 0;
    }

    void write_register(int address, std::uint32_t value) override
    {
        top_->reg_addr = static_cast<std::uint8_t>(address);
        top_->reg_wdata = value;
        top_->reg_wr = 1;
    }

    void select_register(int address) override { top_->reg_addr = static_cast<std::uint8_t>(address); }

    std::uint32_t register_data() const override { return top_->reg_rdata; }

private:
    void tick()
    {
        top_->clk = 1;
        top_->eval();
        top_->clk = 0;
        top_->eval();
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vdq_read_top> top_;
};

} // namespace

std::unique_ptr<Logic> make_verilated_logic() { return std::make_unique<VerilatedLogic>(); }

} // namespace lichen::model
