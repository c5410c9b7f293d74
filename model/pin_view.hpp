// A pin's own amplifier, for the window estimate
#pragma once

#include "model.hpp"

namespace lichen::model {

class PinView {
public:
    static const Amplifier& amplifier(const Pin& pin) { return pin.amplifier_; }
};

} // namespace lichen::model
