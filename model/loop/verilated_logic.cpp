#include <memory>

#include "Vchequad_ctrl.h"
#include "loop.hpp"
#include "verilated.h"

namespace chequad {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context(std::make_unique<VerilatedContext>()), top(std::make_unique<Vchequad_ctrl>(context.get())) {}
    ~VerilatedLogic() override { top->final(); }

    void evaluate(bool clk, const LogicInputs& in) override {
        top->rst_n = in.rst_n;
        top->reg_addr = in.reg_addr & 0xf;
        top->reg_wdata = in.reg_wdata;
        top->reg_we = in.reg_we;
        top->ref_div = in.ref_div;
        top->fb_div = in.fb_div;
        top->cmp_out = in.cmp_out;
        top->hold = in.hold;
        top->clk = clk;
        top->eval();
    }

    LogicOutputs outputs() const override {
        LogicOutputs out;
        out.reg_rdata = top->reg_rdata;
        out.band = top->band;
        out.icp = top->icp;
        out.trim = {top->trim_i, top->trim_q, top->trim_ib, top->trim_qb};
        out.stby = top->stby;
        out.gate_en = top->gate_en;
        out.search = top->search;
        out.preset = top->preset;
        out.freeze = top->freeze;
        out.arm = top->arm;
        out.clr = top->clr;
        out.qed_sel = top->qed_sel;
        out.qed_chop = top->qed_chop;
        out.qed_rst = top->qed_rst;
        out.cmp_clk = top->cmp_clk;
        out.ready = top->ready;
        out.lock = top->lock;
        out.lol = top->lol;
        out.lor = top->lor;
        out.band_fail = top->band_fail;
        out.trim_fail = top->trim_fail;
        return out;
    }

private:
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vchequad_ctrl> top;
};

}  // namespace

std::unique_ptr<Logic> verilated_logic() { return std::make_unique<VerilatedLogic>(); }

}  // namespace chequad
