#include <cstdint>
#include <memory>

#include "verilated.h"
#include "Vdecoder_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

constexpr unsigned input_bits = 16;
constexpr unsigned output_bits = 19;

struct Model {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vdecoder_cosim> top;
    uint32_t reported = 0;
    bool replaying = false;
};

Model *model_of(co_info *info)
{
    return static_cast<Model *>(info->handle);
}

// d_cosim numbers the bits of each vector from the most significant down
void accept_input(co_info *info, unsigned index, Digital_t *value)
{
    Model *model = model_of(info);
    if (index >= input_bits || value->state == UNKNOWN)
        return;
    uint32_t mask = 1u << (input_bits - 1 - index);
    if (value->state == ONE)
        model->top->packed_in |= mask;
    else
        model->top->packed_in &= ~mask;
    model->replaying = true;
}

// Outputs are reported only on the call that brings the model up to the
// SPICE time, never between queued inputs. d_cosim discards the rest of its
// input queue when an output appears during the replay, and nearly
// simultaneous input edges were lost that way.
void step(co_info *info)
{
    Model *model = model_of(info);
    model->top->eval();
    if (model->replaying) {
        model->replaying = false;
        return;
    }

    uint32_t outputs = model->top->packed_out;
    for (unsigned index = 0; index < output_bits; ++index) {
        uint32_t mask = 1u << (output_bits - 1 - index);
        if ((outputs ^ model->reported) & mask) {
            Digital_t value = {(outputs & mask) ? ONE : ZERO, STRONG};
            info->out_fn(info, index, &value);
        }
    }
    model->reported = outputs;
}

void cleanup(co_info *info)
{
    delete model_of(info);
    info->handle = nullptr;
}

}

extern "C" void Cosim_setup(co_info *info)
{
    Model *model = new Model;
    model->context = std::make_unique<VerilatedContext>();
    model->top = std::make_unique<Vdecoder_cosim>(model->context.get());

    info->handle = model;
    info->in_count = input_bits;
    info->out_count = output_bits;
    info->inout_count = 0;
    info->in_fn = accept_input;
    info->step = step;
    info->cleanup = cleanup;
    info->method = After_input;
}
