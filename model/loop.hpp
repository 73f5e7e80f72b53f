// Event-driven loop
#pragma once

#include "controller.hpp"
#include "params.hpp"

#include <functional>
#include <limits>
#include <string>
#include <vector>

namespace loopmodel {

const double never = std::numeric_limits<double>::infinity();

// Time from the rise of div_en to the divider's first output edge
// The clock-path tuning runs give about 45 ns at typical and past 58 ns at slow from the enable, so 100 ns covers both.
const double divider_start_delay = 100e-9;

// What a case changes in the loop around the blocks as measured
struct Conditions {
    double ring_scale = 1.0;
    double ring_ceiling_hz = never;
    double divider_max_hz = never;
    bool ring_reversed = false;
    double quadrature_error_deg = 0.0;
    double xor_pulse_error_deg = 0.0;
    double reference_stop_from = never;
    double reference_stop_to = never;
    std::vector<double> reference_offsets;

    // The divider stops here, as it can where the ring's swing is least, and stays stopped until div_en rises again
    double divider_stop_at = never;

    // The ring stops counting while tap_high is held, as a ring stalled at the slow tap or a divider that drops out
    bool no_feedback_at_slow_tap = false;

    // The ring, pump and leakage move from their own curves to those of drift_to, linearly from drift_from to
    // drift_until, as in a temperature drift
    const Parameters* drift_to = nullptr;
    double drift_from = never;
    double drift_until = never;
};

// Charge on the filter, constant current between the pump's switching instants
struct FilterState {
    double vctrl;
    double zero;
};

struct Filter {
    double r, c1, c2;
};

FilterState filter_step(const Filter& filter, const FilterState& state, double current, double dt);

// Charge dropped onto vctrl at once, which only C2 takes up
FilterState filter_kick(const Filter& filter, const FilterState& state, double charge);

// Charge that the pump's switching leaves on vctrl at each reset, beyond its static currents over the overlap
// Zero without pump_charge records. Positive charge raises vctrl, as the down current does.
double switching_charge(const Parameters& parameters, int trim, double vctrl);

// Phase error (t_ref - t_fb) at which the pump's net charge per reference cycle is zero
double static_offset(const Parameters& parameters, int trim, double vctrl);

enum class ClockEdge { reference_rise, reference_fall, feedback_rise, feedback_fall };

class Loop {
public:
    Loop(const Parameters& parameters, const Conditions& conditions);

    // Start the loop at time t with the filter charged to vctrl and zero
    void start(double t, double vctrl, double zero);

    // First reference edge, and a feedback edge forced at t with the counter restarting there
    void schedule_reference(double first_edge);
    void force_feedback_edge(double t);

    // Hold the controller's outputs, or evaluate a controller at every clock edge
    void hold(const ControllerOutputs& drive);
    void attach(Controller* controller);

    // Advance the loop
    void run_until(double t_end);
    bool run_edges(ClockEdge edge, long count, double time_limit);

    // Evaluate the controller without a clock edge, as a register read does
    void evaluate_now();

    double time() const { return time_; }
    const FilterState& filter() const { return state_; }
    const ControllerOutputs& drive() const { return drive_; }
    ControllerInputs& inputs() { return inputs_; }
    Conditions& conditions() { return conditions_; }
    long edges(ClockEdge edge) const { return edge_counts_[static_cast<int>(edge)]; }
    int ratio() const { return ratio_; }
    bool i_leads_q() const { return conditions_.ring_reversed == drive_.qswap; }

    // Order detector on the spine, after the Q swap
    bool spine_reversed() const { return !i_leads_q(); }

    // Divider enabled and past its start delay, and not stopped since
    bool divider_running() const { return drive_.div_en && time_ >= divider_start_; }

    double ring_frequency(double vctrl) const;
    double pump_current(double vctrl) const;
    double monitor_average() const;
    double ladder_tap() const;

    // vctrl that the pump's preset amplifier holds, at the preset tap or the gain tap selected
    double held_vctrl() const;

    // Edge times and vctrl at each reference edge
    std::vector<double> reference_edges;
    std::vector<double> feedback_edges;
    std::vector<double> vctrl_at_reference;

    // Called after every clock edge, once the controller has answered
    std::function<void(ClockEdge)> observe;

    // Longest step of the filter and phase integration
    double max_step = 1e-9;

private:
    double count_rate(double vctrl) const;
    FilterState filter_at(const FilterState& from, double current, double dt) const;
    double count_after(const FilterState& from, double current, double dt) const;
    bool advance(double t_target);
    void reset_charge();
    void clock(ClockEdge edge);
    void apply(const ControllerOutputs& outputs);
    void reference_rise();
    void feedback_rise();
    double reference_time(long index) const;
    long next_reference_index() const;
    void run(double t_end, const std::function<bool()>& done);
    double next_divider_event() const;
    bool in_stop(double t) const;
    double drifted(double own, const std::function<double(const Parameters&)>& other) const;

    const Parameters& parameters_;
    Conditions conditions_;
    Filter filter_;
    FilterState state_{0.0, 0.0};
    double time_ = 0.0;

    // Reference
    double reference_start_ = 0.0;
    long reference_index_ = 0;
    double reference_fall_ = never;

    // Divider and PFD
    double divider_start_ = never;
    int ratio_ = 14;
    double count_ = 0.0;
    bool feedback_high_ = false;
    double forced_feedback_ = never;
    bool up_ = false;
    bool down_ = false;
    double pfd_reset_ = never;

    // Controller
    Controller* controller_ = nullptr;
    ControllerInputs inputs_;
    ControllerOutputs drive_;
    long edge_counts_[4] = {0, 0, 0, 0};
};

// Controller closed around the loop, the register port driven while clk_ref is low
class ClosedLoop {
public:
    ClosedLoop(const Parameters& parameters, const Conditions& conditions, Controller& controller);

    void reset(long cycles);
    void write(int address, int data);
    int read(int address);
    bool cycles(long count);
    bool fall();

    const ControllerOutputs& outputs() const { return loop.drive(); }

    Loop loop;

private:
    double stop_length() const;

    const Parameters& parameters_;
    Conditions conditions_;
};

// Phase error rows "cycle error_s ..." and their comparison
struct ErrorRow {
    long cycle;
    double error;
};

struct StepMismatch {
    double percent;
    long cycles;
};

std::vector<ErrorRow> parse_error_rows(const std::string& text, const std::string& source);
std::vector<ErrorRow> read_error_rows(const std::string& path);
StepMismatch step_mismatch(const std::vector<ErrorRow>& model, const std::vector<ErrorRow>& spice);

}  // namespace loopmodel
