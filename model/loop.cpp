// Event-driven loop
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace loopmodel {

namespace {

// Pull both filter nodes to the preset or a gain tap with one time constant
// The buffer drives vctrl, and the zero node follows through R in a few microseconds, well inside the
// 16 settling and 256 counting cycles of each trial band or tap, so the search cannot tell the two apart.
const double preset_time = 50e-9;

// Bisection steps that place a divider edge inside one integration step
const int edge_search_steps = 60;

}  // namespace

FilterState filter_step(const Filter& filter, const FilterState& state, double current, double dt)
{
    // Split into total charge, which the current ramps, and the difference across R, which relaxes
    double total = filter.c1 + filter.c2;
    double tau = filter.r * filter.c1 * filter.c2 / total;
    double charge = filter.c2 * state.vctrl + filter.c1 * state.zero + current * dt;
    double settled = current * filter.r * filter.c1 / total;
    double difference = settled + (state.vctrl - state.zero - settled) * std::exp(-dt / tau);
    return {(charge + filter.c1 * difference) / total, (charge - filter.c2 * difference) / total};
}

FilterState filter_kick(const Filter& filter, const FilterState& state, double charge)
{
    return {state.vctrl + charge / filter.c2, state.zero};
}

double switching_charge(const Parameters& parameters, int trim, double vctrl)
{
    if (parameters.pump_charge.empty())
        return 0.0;
    auto curve = parameters.pump_charge.find(trim);
    if (curve == parameters.pump_charge.end())
        throw ParameterError(parameters.source + ": no pump_charge record for trim " + std::to_string(trim));

    // Take out what the static currents already give over the overlap
    double up = parameters.pump_up.at(trim).value(vctrl);
    double down = parameters.pump_down.at(trim).value(vctrl);
    return curve->second.value(vctrl) - (down - up) * parameters.pfd_overlap;
}

double static_offset(const Parameters& parameters, int trim, double vctrl)
{
    parameters.require({"fref", "pump", "leak", "pfd_overlap"});
    double up = parameters.pump_up.at(trim).value(vctrl);
    double down = parameters.pump_down.at(trim).value(vctrl);

    // Net charge of a cycle with coincident edges, then the lone pulse that cancels it
    // A surplus of down charge needs a leading reference, so up runs alone first.
    double surplus = (down - up) * parameters.pfd_overlap + switching_charge(parameters, trim, vctrl) +
                     parameters.leak.value(vctrl) / parameters.fref;
    return surplus > 0.0 ? -surplus / up : -surplus / down;
}

Loop::Loop(const Parameters& parameters, const Conditions& conditions)
    : parameters_(parameters), conditions_(conditions), filter_{parameters.r, parameters.c1, parameters.c2}
{
    parameters.require(loop_keys);
}

void Loop::start(double t, double vctrl, double zero)
{
    time_ = t;
    state_ = {vctrl, zero};
}

void Loop::schedule_reference(double first_edge)
{
    reference_start_ = first_edge;
    reference_index_ = 0;
    reference_fall_ = never;
}

void Loop::force_feedback_edge(double t)
{
    forced_feedback_ = t;
    count_ = 0.0;
    feedback_high_ = false;
}

void Loop::hold(const ControllerOutputs& drive)
{
    // Take a held divider as running already
    controller_ = nullptr;
    apply(drive);
    divider_start_ = drive.div_en ? -never : never;
}

void Loop::attach(Controller* controller)
{
    controller_ = controller;
    evaluate_now();
}

void Loop::evaluate_now()
{
    if (!controller_)
        return;

    // The order detector is clocked by the I output, so it holds its last sample while the divider is stopped
    if (divider_running())
        inputs_.qorder = spine_reversed();
    apply(controller_->evaluate(inputs_));
}

double Loop::drifted(double own, const std::function<double(const Parameters&)>& other) const
{
    if (!conditions_.drift_to || time_ <= conditions_.drift_from)
        return own;
    double share = std::min(1.0, (time_ - conditions_.drift_from) / (conditions_.drift_until - conditions_.drift_from));
    return own + share * (other(*conditions_.drift_to) - own);
}

double Loop::ring_frequency(double vctrl) const
{
    if (!drive_.ring_en)
        return 0.0;
    int band = drive_.band;
    double f = drifted(parameters_.ring.at(band).value(vctrl),
                       [&](const Parameters& other) { return other.ring.at(band).value(vctrl); });
    return std::clamp(conditions_.ring_scale * f, 0.0, conditions_.ring_ceiling_hz);
}

double Loop::count_rate(double vctrl) const
{
    if (!divider_running() || !drive_.fb_rstn || forced_feedback_ != never)
        return 0.0;
    if (conditions_.no_feedback_at_slow_tap && drive_.tap_high)
        return 0.0;

    // Count output cycles, the ring divided by two, and drop every other one above the divider's limit
    double f = ring_frequency(vctrl);
    double rate = f / 2.0;
    if (f > conditions_.divider_max_hz)
        rate /= 2.0;
    return rate;
}

double Loop::pump_current(double vctrl) const
{
    if (!drive_.cp_en || drive_.preset)
        return 0.0;

    // Sum leakage, down sourcing into vctrl and up sinking from it
    int trim = drive_.trim;
    double current = drifted(parameters_.leak.value(vctrl), [&](const Parameters& other) { return other.leak.value(vctrl); });
    if (down_)
        current += drifted(parameters_.pump_down.at(trim).value(vctrl),
                           [&](const Parameters& other) { return other.pump_down.at(trim).value(vctrl); });
    if (up_)
        current -= drifted(parameters_.pump_up.at(trim).value(vctrl),
                           [&](const Parameters& other) { return other.pump_up.at(trim).value(vctrl); });
    return current;
}

void Loop::reset_charge()
{
    if (!drive_.cp_en || drive_.preset)
        return;
    state_ = filter_kick(filter_, state_, switching_charge(parameters_, drive_.trim, state_.vctrl));
    state_.vctrl = std::clamp(state_.vctrl, parameters_.clamp_low, parameters_.clamp_high);
}

double Loop::monitor_average() const
{
    // Chopping reverses the quadrature error and keeps the gate's pulse-width error
    double sign = drive_.chop ? -1.0 : 1.0;
    return parameters_.vdd *
           (0.5 + sign * conditions_.quadrature_error_deg / 180.0 + conditions_.xor_pulse_error_deg / 180.0);
}

double Loop::ladder_tap() const
{
    return parameters_.vdd / 1.8 * (0.74 + 0.01 * drive_.ladder_code);
}

double Loop::held_vctrl() const
{
    if (drive_.tap_low && drive_.tap_high)
        throw std::logic_error("tap_low and tap_high are both high");
    if (drive_.tap_low)
        return parameters_.tap_low;
    if (drive_.tap_high)
        return parameters_.tap_high;
    return parameters_.preset;
}

FilterState Loop::filter_at(const FilterState& from, double current, double dt) const
{
    // Pull both nodes to the preset tap, or to the gain tap selected
    if (drive_.preset) {
        double held = held_vctrl();
        double decay = std::exp(-dt / preset_time);
        return {held + (from.vctrl - held) * decay, held + (from.zero - held) * decay};
    }

    // Charge the filter, then let the clamps hold vctrl
    FilterState next = filter_step(filter_, from, current, dt);
    next.vctrl = std::clamp(next.vctrl, parameters_.clamp_low, parameters_.clamp_high);
    return next;
}

double Loop::count_after(const FilterState& from, double current, double dt) const
{
    // Integrate the counted rate by Simpson's rule
    double start = count_rate(from.vctrl);
    double middle = count_rate(filter_at(from, current, dt / 2.0).vctrl);
    double end = count_rate(filter_at(from, current, dt).vctrl);
    return dt / 6.0 * (start + 4.0 * middle + end);
}

bool Loop::advance(double t_target)
{
    while (time_ < t_target) {
        double dt = std::min(max_step, t_target - time_);
        double current = pump_current(state_.vctrl);
        double threshold = feedback_high_ ? std::floor(ratio_ / 2.0) : ratio_;
        double counted = count_after(state_, current, dt);

        // Place a divider edge inside the step
        if (count_ + counted >= threshold && counted > 0.0) {
            double low = 0.0;
            double high = dt;
            for (int i = 0; i < edge_search_steps; ++i) {
                double middle = 0.5 * (low + high);
                if (count_ + count_after(state_, current, middle) >= threshold)
                    high = middle;
                else
                    low = middle;
            }
            state_ = filter_at(state_, current, high);
            time_ += high;
            if (feedback_high_) {
                count_ = threshold;
                feedback_high_ = false;
                clock(ClockEdge::feedback_fall);
            } else {
                count_ = 0.0;
                feedback_high_ = true;
                ratio_ = drive_.ratio();
                feedback_rise();
            }
            return true;
        }

        state_ = filter_at(state_, current, dt);
        count_ += counted;
        time_ = (dt == t_target - time_) ? t_target : time_ + dt;
    }
    return false;
}

double Loop::reference_time(long index) const
{
    double offset = index < static_cast<long>(conditions_.reference_offsets.size())
                        ? conditions_.reference_offsets[index]
                        : 0.0;
    return reference_start_ + index / parameters_.fref + offset;
}

long Loop::next_reference_index() const
{
    long index = reference_index_;
    while (in_stop(reference_time(index)))
        ++index;
    return index;
}

bool Loop::in_stop(double t) const
{
    return t >= conditions_.reference_stop_from && t < conditions_.reference_stop_to;
}

void Loop::reference_rise()
{
    reference_edges.push_back(time_);
    vctrl_at_reference.push_back(state_.vctrl);
    if (pfd_reset_ == never) {
        up_ = true;
        if (down_)
            pfd_reset_ = time_ + parameters_.pfd_overlap;
    }
    double fall = time_ + 0.5 / parameters_.fref;
    reference_fall_ = in_stop(fall) ? never : fall;
    clock(ClockEdge::reference_rise);
}

void Loop::feedback_rise()
{
    feedback_edges.push_back(time_);
    if (pfd_reset_ == never) {
        down_ = true;
        if (up_)
            pfd_reset_ = time_ + parameters_.pfd_overlap;
    }
    clock(ClockEdge::feedback_rise);
}

void Loop::clock(ClockEdge edge)
{
    ++edge_counts_[static_cast<int>(edge)];
    if (controller_) {
        inputs_.clk_ref = edge == ClockEdge::reference_rise ? true
                          : edge == ClockEdge::reference_fall ? false
                                                              : inputs_.clk_ref;
        inputs_.clk_fb = edge == ClockEdge::feedback_rise ? true
                         : edge == ClockEdge::feedback_fall ? false
                                                            : inputs_.clk_fb;
        evaluate_now();
    }
    if (observe)
        observe(edge);
}

void Loop::apply(const ControllerOutputs& outputs)
{
    bool comparator_clocked = outputs.cmp_clk && !drive_.cmp_clk;
    bool divider_enabled = outputs.div_en && !drive_.div_en;
    drive_ = outputs;

    // Start the divider a fixed delay after div_en rises, and stop it when div_en falls
    if (divider_enabled)
        divider_start_ = time_ + divider_start_delay;
    if (!drive_.div_en)
        divider_start_ = never;

    // Sample the monitor on the comparator's rising clock
    if (comparator_clocked)
        inputs_.cmp_out = monitor_average() > ladder_tap();

    // Hold the counters in reset with the ratio loaded, and drop the feedback clock at once
    if (!drive_.fb_rstn) {
        count_ = 0.0;
        ratio_ = drive_.ratio();
        if (feedback_high_) {
            feedback_high_ = false;
            if (controller_) {
                inputs_.clk_fb = false;
                evaluate_now();
            }
        }
    }
}

double Loop::next_divider_event() const
{
    double next = divider_start_ > time_ ? divider_start_ : never;
    if (conditions_.divider_stop_at >= time_)
        next = std::min(next, conditions_.divider_stop_at);
    return next;
}

void Loop::run(double t_end, const std::function<bool()>& done)
{
    while (!(done && done())) {
        // Skip the edges lost while the reference is stopped
        long index = next_reference_index();
        double rise = reference_time(index);
        double divider_event = next_divider_event();
        double next = std::min({rise, reference_fall_, pfd_reset_, forced_feedback_, divider_event, t_end});
        if (advance(next))
            continue;

        // Take simultaneous events in a fixed order
        if (next == pfd_reset_) {
            reset_charge();
            up_ = false;
            down_ = false;
            pfd_reset_ = never;
        } else if (next == forced_feedback_) {
            forced_feedback_ = never;
            count_ = 0.0;
            feedback_high_ = true;
            ratio_ = drive_.ratio();
            feedback_rise();
        } else if (next == rise) {
            reference_index_ = index + 1;
            reference_rise();
        } else if (next == reference_fall_) {
            reference_fall_ = never;
            clock(ClockEdge::reference_fall);
        } else if (next == divider_event) {
            // Stop the divider, or let it start, where no integration step straddles the change
            if (next == conditions_.divider_stop_at) {
                conditions_.divider_stop_at = never;
                divider_start_ = never;
            }
        } else {
            break;
        }
    }
}

void Loop::run_until(double t_end)
{
    run(t_end, nullptr);
}

bool Loop::run_edges(ClockEdge edge, long count, double time_limit)
{
    long target = edges(edge) + count;
    run(time_limit, [&] { return edges(edge) >= target; });
    return edges(edge) >= target;
}

ClosedLoop::ClosedLoop(const Parameters& parameters, const Conditions& conditions, Controller& controller)
    : loop(parameters, conditions), parameters_(parameters), conditions_(conditions)
{
    // Start in reset with the filter at the preset and the first reference edge half a period in
    loop.start(0.0, parameters.preset, parameters.preset);
    loop.schedule_reference(0.5 / parameters.fref);
    loop.inputs().rst_n = false;
    loop.attach(&controller);
}

double ClosedLoop::stop_length() const
{
    if (conditions_.reference_stop_to == never || conditions_.reference_stop_to < loop.time())
        return 0.0;
    return conditions_.reference_stop_to - std::max(conditions_.reference_stop_from, loop.time());
}

bool ClosedLoop::cycles(long count)
{
    double limit = loop.time() + (count + 2) / parameters_.fref + stop_length();
    return loop.run_edges(ClockEdge::reference_rise, count, limit);
}

bool ClosedLoop::fall()
{
    double limit = loop.time() + 2.0 / parameters_.fref + stop_length();
    return loop.run_edges(ClockEdge::reference_fall, 1, limit);
}

void ClosedLoop::reset(long count)
{
    // Release reset while clk_ref is low
    loop.inputs().rst_n = false;
    loop.evaluate_now();
    cycles(count);
    fall();
    loop.inputs().rst_n = true;
    loop.evaluate_now();
}

void ClosedLoop::write(int address, int data)
{
    // Present the write for one rising edge of clk_ref
    fall();
    loop.inputs().reg_addr = address;
    loop.inputs().reg_wdata = data;
    loop.inputs().reg_we = true;
    loop.evaluate_now();
    cycles(1);
    fall();
    loop.inputs().reg_we = false;
    loop.evaluate_now();
}

int ClosedLoop::read(int address)
{
    loop.inputs().reg_addr = address;
    loop.evaluate_now();
    return outputs().reg_rdata;
}

std::vector<ErrorRow> parse_error_rows(const std::string& text, const std::string& source)
{
    std::vector<ErrorRow> rows;
    std::istringstream lines(text);
    std::string line;
    int line_number = 0;
    while (std::getline(lines, line)) {
        ++line_number;
        std::string where = source + ":" + std::to_string(line_number);
        std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::string cycle_word, error_word;
        if (!(words >> cycle_word))
            continue;
        if (!(words >> error_word))
            throw ParameterError(where + ": a row needs a cycle and an error");

        // Read the cycle as a whole number and the error as a finite one
        char* end = nullptr;
        double cycle = std::strtod(cycle_word.c_str(), &end);
        if (*end != '\0' || !std::isfinite(cycle) || cycle != std::floor(cycle) || cycle < 0)
            throw ParameterError(where + ": bad cycle '" + cycle_word + "'");
        double error = std::strtod(error_word.c_str(), &end);
        if (*end != '\0' || !std::isfinite(error))
            throw ParameterError(where + ": bad error '" + error_word + "'");
        for (std::string rest; words >> rest;) {
            std::strtod(rest.c_str(), &end);
            if (*end != '\0')
                throw ParameterError(where + ": bad field '" + rest + "'");
        }
        if (!rows.empty() && cycle <= rows.back().cycle)
            throw ParameterError(where + ": cycles must rise");
        rows.push_back({static_cast<long>(cycle), error});
    }
    if (rows.empty())
        throw ParameterError(source + ": no rows");
    return rows;
}

std::vector<ErrorRow> read_error_rows(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParameterError("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return parse_error_rows(text.str(), path);
}

StepMismatch step_mismatch(const std::vector<ErrorRow>& model, const std::vector<ErrorRow>& spice)
{
    // Scale by the transistor run's own step
    if (spice.empty() || spice.front().cycle != 0)
        throw ParameterError("the transistor rows have no cycle 0");
    double step = std::fabs(spice.front().error);
    if (!(step > 0.0))
        throw ParameterError("the transistor run's step at cycle 0 is zero");

    // Take the worst difference over the cycles both runs hold
    StepMismatch result{0.0, 0};
    std::size_t j = 0;
    for (const ErrorRow& row : model) {
        while (j < spice.size() && spice[j].cycle < row.cycle)
            ++j;
        if (j == spice.size())
            break;
        if (spice[j].cycle != row.cycle)
            continue;
        result.percent = std::max(result.percent, 100.0 * std::fabs(row.error - spice[j].error) / step);
        ++result.cycles;
    }
    if (result.cycles == 0)
        throw ParameterError("the two runs share no cycle");
    return result;
}

}  // namespace loopmodel
