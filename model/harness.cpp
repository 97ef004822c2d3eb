// command loop around the verilated model, driven through a pipe by model/device.py
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "Vrutsar_model.h"
#include "Vrutsar_model__Dpi.h"
#include "verilated.h"

namespace {

std::map<std::string, double> parameters;
std::mt19937_64 generator;

[[noreturn]] void fail(const std::string& message) {
    std::cout << "error " << message << std::endl;
    std::exit(3);
}

void load_parameters(const char* path) {
    std::ifstream file(path);
    if (!file) fail(std::string("cannot read ") + path);
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string name;
        double value;
        if (!(fields >> name >> value)) fail("unreadable parameter line: " + line);
        parameters[name] = value;
    }
}

}  // namespace

double model_param(const char* name) {
    auto found = parameters.find(name);
    if (found == parameters.end()) fail(std::string("no parameter ") + name);
    return found->second;
}

// Box-Muller on the seeded generator, so the draws repeat on every machine
double model_gauss() {
    constexpr double scale = 1.0 / 18446744073709551616.0;
    double u1 = (static_cast<double>(generator() >> 11) + 0.5) * scale * 2048.0;
    double u2 = (static_cast<double>(generator() >> 11) + 0.5) * scale * 2048.0;
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2);
}

namespace {

struct Model {
    std::unique_ptr<VerilatedContext> context{new VerilatedContext};
    std::unique_ptr<Vrutsar_model> top{new Vrutsar_model{context.get()}};

    // conversions in flight, each labelled with its input's index (-1 outside convert)
    std::deque<int> taken;
    int label = -1;
    bool sampling = false;

    void pulse(CData& strobe) {
        strobe = 1;
        top->eval();
        strobe = 0;
        top->eval();
    }

    // one clock edge, then the hold node, the network and the comparators in turn
    void half(int level) {
        top->clk = level;
        top->eval();
        pulse(top->sample_step);
        pulse(top->settle_step);
        pulse(top->decide_step);
        if (sampling && !top->sampling) taken.push_back(label);
        sampling = top->sampling;
    }

    void cycle() {
        half(0);
        half(1);
    }
};

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: rutsar_model PARAMETERS SEED" << std::endl;
        return 2;
    }
    load_parameters(argv[1]);
    generator.seed(std::strtoull(argv[2], nullptr, 10));

    Model model;
    auto& top = model.top;
    top->clk = 1;
    top->rst_n = 0;
    top->trim = 0;
    top->vin = 0.6;
    top->temperature = model_param("corner_celsius");
    top->eval();
    model.cycle();
    model.cycle();
    top->rst_n = 1;
    for (int i = 0; i < 4; ++i) model.cycle();
    std::cout << "ready" << std::endl;

    std::string line;
    while (std::getline(std::cin, line)) {
        std::istringstream fields(line);
        std::string command;
        fields >> command;

        if (command == "quit") {
            break;
        } else if (command == "words") {
            int th1, mid, th2;
            if (!(fields >> th1 >> mid >> th2)) fail("words needs three codes");
            top->trim_th1 = th1;
            top->trim_mid = mid;
            top->trim_th2 = th2;
            std::cout << "ok" << std::endl;
        } else if (command == "level") {
            if (!(fields >> top->vin)) fail("level needs volts");
            std::cout << "ok" << std::endl;
        } else if (command == "temperature") {
            if (!(fields >> top->temperature)) fail("temperature needs degrees");
            std::cout << "ok" << std::endl;
        } else if (command == "trim") {
            // the pin is registered on both edges, so a few clocks pass before decisions strobe
            int pin;
            if (!(fields >> pin)) fail("trim needs 0 or 1");
            top->trim = pin;
            for (int i = 0; i < 3; ++i) model.cycle();
            if (pin) model.taken.clear();
            std::cout << "ok" << std::endl;
        } else if (command == "clock") {
            int count;
            if (!(fields >> count) || count < 1) fail("clock needs a count");
            std::ostringstream reply;
            reply << "decisions";
            for (int i = 0; i < count; ++i) {
                model.cycle();
                if (!top->done) fail("no strobe in trim mode");
                reply << ' ' << static_cast<int>(top->code & 7);
            }
            std::cout << reply.str() << std::endl;
        } else if (command == "trace" || command == "probe") {
            // switch states of each half from one sampling edge to the next; probe adds the
            // node values after each half
            bool nodes = command == "probe";
            double volts;
            if (!(fields >> volts)) fail(command + " needs volts");
            top->vin = volts;
            std::ostringstream reply;
            reply << (nodes ? "nodes" : "states");
            reply.precision(9);
            bool started = false;
            for (int halves = 0; halves < 64; ++halves) {
                bool was_sampling = top->sampling;
                model.half(halves % 2);
                if (was_sampling && !top->sampling) {
                    if (started) break;
                    started = true;
                }
                if (!started) continue;
                reply << ' ' << std::hex << top->switches << std::dec;
                if (nodes)
                    for (int node = 0; node < 8; ++node) reply << ':' << top->probe[node];
            }
            if (!started) fail(command + ": no sampling edge");
            std::cout << reply.str() << std::endl;
        } else if (command == "convert") {
            int count;
            if (!(fields >> count) || count < 1) fail("convert needs a count");
            std::vector<double> inputs(count);
            for (auto& value : inputs)
                if (!(std::cin >> value)) fail("convert: missing input voltage");
            std::getline(std::cin, line);

            // each sampling edge moves the source on to the next input
            std::vector<int> codes(count, -1);
            int received = 0;
            model.label = 0;
            top->vin = inputs[0];
            for (long clocks = 0; received < count; ++clocks) {
                if (clocks > 8L * count + 64) fail("convert: too few strobes");
                for (int level : {0, 1}) {
                    std::size_t before = model.taken.size();
                    model.half(level);
                    if (model.taken.size() > before && model.label >= 0) {
                        model.label = model.label + 1 < count ? model.label + 1 : -1;
                        if (model.label >= 0) top->vin = inputs[model.label];
                    }
                    if (level == 1 && top->done) {
                        if (model.taken.empty()) fail("convert: a result before any sample");
                        int index = model.taken.front();
                        model.taken.pop_front();
                        if (index < 0) continue;
                        codes[index] = top->code;
                        ++received;
                    }
                }
            }
            model.label = -1;
            std::ostringstream reply;
            reply << "codes";
            for (int code : codes) reply << ' ' << code;
            std::cout << reply.str() << std::endl;
        } else {
            fail("unknown command " + command);
        }
    }
    top->final();
    return 0;
}
