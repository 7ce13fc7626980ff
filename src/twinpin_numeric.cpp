#include <tcl.h>

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <string>

namespace {

using Eigen::Index;
using Eigen::MatrixXd;
using Eigen::VectorXd;

struct Failure {
    std::string message;
};

// shortest round-trip text, with the exponent written as 1e-9 rather than 1e-09
std::string number_text(double value)
{
    char buffer[TCL_DOUBLE_SPACE];
    Tcl_PrintDouble(nullptr, value, buffer);
    std::string text(buffer);
    std::string::size_type exponent = text.find('e');
    if (exponent != std::string::npos) {
        std::string::size_type digits = exponent + 1;
        if (digits < text.size() && (text[digits] == '-' || text[digits] == '+'))
            ++digits;
        while (digits + 1 < text.size() && text[digits] == '0')
            text.erase(digits, 1);
        if (text[exponent + 1] == '+')
            text.erase(exponent + 1, 1);
    }
    return text;
}

[[noreturn]] void fail(const std::string &command, const std::string &message)
{
    throw Failure{command + ": " + message};
}

// argument parsing

// Tcl refuses NaN itself but accepts Inf, so both are checked
bool finite_number(Tcl_Obj *object, double &value)
{
    return Tcl_GetDoubleFromObj(nullptr, object, &value) == TCL_OK && std::isfinite(value);
}

double get_number(Tcl_Obj *object, const std::string &command, const char *name)
{
    double value;
    if (!finite_number(object, value))
        fail(command, std::string(name) + " is not a finite number: \"" + Tcl_GetString(object) +
                          "\"");
    return value;
}

VectorXd get_vector(Tcl_Obj *object, const std::string &command,
                    const char *name)
{
    int count;
    Tcl_Obj **elements;
    if (Tcl_ListObjGetElements(nullptr, object, &count, &elements) != TCL_OK)
        fail(command, std::string(name) + " is not a list");
    VectorXd vector(count);
    for (int index = 0; index < count; ++index) {
        if (!finite_number(elements[index], vector(index)))
            fail(command, std::string(name) + " element " + std::to_string(index) +
                              " is not a finite number: \"" + Tcl_GetString(elements[index]) +
                              "\"");
    }
    return vector;
}

void require_increasing(const VectorXd &axis, const std::string &command, const char *name)
{
    for (Index index = 1; index < axis.size(); ++index) {
        if (!(axis(index) > axis(index - 1)))
            fail(command, std::string(name) + " do not increase at element " +
                              std::to_string(index) + " (" + number_text(axis(index)) +
                              " after " + number_text(axis(index - 1)) + ")");
    }
}

struct Waveform {
    VectorXd times;
    VectorXd values;
};

Waveform get_waveform(Tcl_Obj *times, Tcl_Obj *values,
                      const std::string &command)
{
    Waveform waveform{get_vector(times, command, "TIMES"),
                      get_vector(values, command, "VALUES")};
    if (waveform.times.size() != waveform.values.size())
        fail(command, "TIMES and VALUES differ in length (" +
                          std::to_string(waveform.times.size()) + " and " +
                          std::to_string(waveform.values.size()) + ")");
    if (waveform.times.size() < 2)
        fail(command, "need at least two points, got " + std::to_string(waveform.times.size()));
    require_increasing(waveform.times, command, "TIMES");
    return waveform;
}

// waveform helpers

// index of the interval [t(i), t(i+1)] that holds time, clamped to the first and last
Index interval_of(const VectorXd &times, double time)
{
    const double *begin = times.data();
    const double *end = begin + times.size();
    Index upper = std::upper_bound(begin, end, time) - begin;
    return std::clamp<Index>(upper - 1, 0, times.size() - 2);
}

double value_at(const Waveform &waveform, double time)
{
    Index index = interval_of(waveform.times, time);
    double t0 = waveform.times(index), t1 = waveform.times(index + 1);
    double v0 = waveform.values(index), v1 = waveform.values(index + 1);
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0);
}

void require_inside(const Waveform &waveform, double time, const std::string &command,
                    const char *name)
{
    double first = waveform.times(0);
    double last = waveform.times(waveform.times.size() - 1);
    if (time < first || time > last)
        fail(command, std::string(name) + " " + number_text(time) + " is outside the data (" +
                          number_text(first) + " to " + number_text(last) + ")");
}

double trapezoid(const VectorXd &times, const VectorXd &values)
{
    Index intervals = times.size() - 1;
    if (intervals < 1)
        return 0.0;
    VectorXd widths = times.tail(intervals) - times.head(intervals);
    VectorXd heights = 0.5 * (values.tail(intervals) + values.head(intervals));
    return widths.dot(heights);
}

// commands

double integrate(int objc, Tcl_Obj *const objv[])
{
    const std::string command = "integrate";
    if (objc != 5)
        fail(command, "usage: integrate TIMES VALUES FROM TO");
    Waveform waveform = get_waveform(objv[1], objv[2], command);
    double from = get_number(objv[3], command, "FROM");
    double to = get_number(objv[4], command, "TO");
    require_inside(waveform, from, command, "FROM");
    require_inside(waveform, to, command, "TO");
    if (to < from)
        fail(command, "TO " + number_text(to) + " is before FROM " + number_text(from));
    if (to == from)
        return 0.0;

    const VectorXd &times = waveform.times;
    const double *begin = times.data();
    const double *end = begin + times.size();
    Index first = std::upper_bound(begin, end, from) - begin;
    Index last = std::lower_bound(begin, end, to) - begin;
    Index inner = std::max<Index>(last - first, 0);

    VectorXd window_times(inner + 2), window_values(inner + 2);
    window_times(0) = from;
    window_values(0) = value_at(waveform, from);
    window_times.segment(1, inner) = times.segment(first, inner);
    window_values.segment(1, inner) = waveform.values.segment(first, inner);
    window_times(inner + 1) = to;
    window_values(inner + 1) = value_at(waveform, to);
    return trapezoid(window_times, window_values);
}

double crossing(int objc, Tcl_Obj *const objv[])
{
    const std::string command = "crossing";
    if (objc != 5 && objc != 6)
        fail(command, "usage: crossing TIMES VALUES LEVEL DIRECTION ?AFTER?");
    Waveform waveform = get_waveform(objv[1], objv[2], command);
    double level = get_number(objv[3], command, "LEVEL");
    std::string direction = Tcl_GetString(objv[4]);
    bool rise = direction == "rise" || direction == "either";
    bool fall = direction == "fall" || direction == "either";
    if (!rise && !fall)
        fail(command, "DIRECTION must be rise, fall or either, not \"" + direction + "\"");
    const VectorXd &times = waveform.times;
    const VectorXd &values = waveform.values;
    double after = objc == 6 ? get_number(objv[5], command, "AFTER") : times(0);

    // a sample exactly on the level ends a crossing and never starts one, so a
    // waveform that touches the level and stays there crosses once
    Index start = after <= times(0) ? 0 : interval_of(times, after);
    for (Index index = start; index + 1 < times.size(); ++index) {
        double v0 = values(index), v1 = values(index + 1);
        bool rising = rise && v0 < level && v1 >= level;
        bool falling = fall && v0 > level && v1 <= level;
        if (!rising && !falling)
            continue;
        double t0 = times(index), t1 = times(index + 1);
        double time = v1 == level ? t1 : t0 + (level - v0) * (t1 - t0) / (v1 - v0);
        if (time > after)
            return time;
    }
    std::string kind = direction == "either" ? "" : direction + " ";
    fail(command, "no " + kind + "crossing of " + number_text(level) + " after " +
                      number_text(after));
}

double settle(int objc, Tcl_Obj *const objv[])
{
    const std::string command = "settle";
    if (objc != 5)
        fail(command, "usage: settle TIMES VALUES TOLERANCE FROM");
    Waveform waveform = get_waveform(objv[1], objv[2], command);
    double tolerance = get_number(objv[3], command, "TOLERANCE");
    double from = get_number(objv[4], command, "FROM");
    if (tolerance < 0.0)
        fail(command, "TOLERANCE " + number_text(tolerance) + " is negative");
    require_inside(waveform, from, command, "FROM");

    const VectorXd &times = waveform.times;
    const VectorXd &values = waveform.values;
    Index count = times.size();
    if (std::abs(values(count - 1)) > tolerance)
        fail(command, "never settles: the last value " + number_text(values(count - 1)) +
                          " at " + number_text(times(count - 1)) + " is outside the tolerance " +
                          number_text(tolerance));

    Index outside = -1;
    for (Index index = count - 2; index >= 0; --index) {
        if (std::abs(values(index)) > tolerance) {
            outside = index;
            break;
        }
    }
    if (outside < 0)
        return from;

    double v0 = values(outside), v1 = values(outside + 1);
    double t0 = times(outside), t1 = times(outside + 1);
    double edge = v0 > 0.0 ? tolerance : -tolerance;
    double time = t0 + (v0 - edge) * (t1 - t0) / (v0 - v1);
    return std::max(time, from);
}

// table lookup after OpenSTA's Table1 and Table2 findValue: the interval is clamped to
// the first or last one, so values off the table extrapolate from the end interval,
// and an axis of a single entry holds the table constant along that axis
struct Cell {
    Index lower;
    double fraction;
};

Cell locate(const VectorXd &axis, double value)
{
    Index size = axis.size();
    if (size == 1)
        return {0, 0.0};
    Index lower = interval_of(axis, value);
    return {lower, (value - axis(lower)) / (axis(lower + 1) - axis(lower))};
}

VectorXd get_axis(Tcl_Obj *object, const std::string &command,
                  const char *name)
{
    VectorXd axis = get_vector(object, command, name);
    if (axis.size() == 0)
        fail(command, std::string(name) + " is empty");
    require_increasing(axis, command, name);
    return axis;
}

double interpolate(int objc, Tcl_Obj *const objv[])
{
    const std::string command = "interpolate";
    if (objc != 6)
        fail(command, "usage: interpolate INDEX1 INDEX2 TABLE X Y");
    VectorXd index1 = get_axis(objv[1], command, "INDEX1");
    VectorXd index2 = get_axis(objv[2], command, "INDEX2");
    double x = get_number(objv[4], command, "X");
    double y = get_number(objv[5], command, "Y");

    int rows;
    Tcl_Obj **row_objects;
    if (Tcl_ListObjGetElements(nullptr, objv[3], &rows, &row_objects) != TCL_OK)
        fail(command, "TABLE is not a list");
    if (rows != index1.size())
        fail(command, "TABLE has " + std::to_string(rows) + " rows but INDEX1 has " +
                          std::to_string(index1.size()) + " entries");
    MatrixXd table(index1.size(), index2.size());
    for (int row = 0; row < rows; ++row) {
        std::string name = "TABLE row " + std::to_string(row);
        VectorXd values = get_vector(row_objects[row], command, name.c_str());
        if (values.size() != index2.size())
            fail(command, name + " has " + std::to_string(values.size()) +
                              " values but INDEX2 has " + std::to_string(index2.size()) +
                              " entries");
        table.row(row) = values.transpose();
    }

    Cell cell1 = locate(index1, x);
    Cell cell2 = locate(index2, y);
    Index row1 = index1.size() == 1 ? cell1.lower : cell1.lower + 1;
    Index column1 = index2.size() == 1 ? cell2.lower : cell2.lower + 1;
    double d1 = cell1.fraction, d2 = cell2.fraction;
    return (1 - d1) * (1 - d2) * table(cell1.lower, cell2.lower) +
           d1 * (1 - d2) * table(row1, cell2.lower) +
           d1 * d2 * table(row1, column1) +
           (1 - d1) * d2 * table(cell1.lower, column1);
}

double interpolate1(int objc, Tcl_Obj *const objv[])
{
    const std::string command = "interpolate1";
    if (objc != 4)
        fail(command, "usage: interpolate1 INDEX TABLE X");
    VectorXd index = get_axis(objv[1], command, "INDEX");
    VectorXd table = get_vector(objv[2], command, "TABLE");
    double x = get_number(objv[3], command, "X");
    if (table.size() != index.size())
        fail(command, "TABLE has " + std::to_string(table.size()) + " values but INDEX has " +
                          std::to_string(index.size()) + " entries");
    Cell cell = locate(index, x);
    if (index.size() == 1)
        return table(0);
    return (1 - cell.fraction) * table(cell.lower) + cell.fraction * table(cell.lower + 1);
}

using Body = double (*)(int, Tcl_Obj *const[]);

template <Body body>
int run(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        Tcl_SetObjResult(interp, Tcl_NewDoubleObj(body(objc, objv)));
        return TCL_OK;
    } catch (const Failure &failure) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj(failure.message.c_str(), -1));
        Tcl_SetErrorCode(interp, "TWINPIN", "NUMERIC", nullptr);
    } catch (const std::exception &exception) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj(exception.what(), -1));
    }
    return TCL_ERROR;
}

} // namespace

void register_liberty_lexer(Tcl_Interp *interp);
void register_fit(Tcl_Interp *interp);

extern "C" DLLEXPORT int Twinpin_numeric_Init(Tcl_Interp *interp)
{
    if (Tcl_InitStubs(interp, "8.6", 0) == nullptr)
        return TCL_ERROR;
    if (Tcl_FindNamespace(interp, "::twinpin::num", nullptr, 0) == nullptr &&
        Tcl_CreateNamespace(interp, "::twinpin::num", nullptr, nullptr) == nullptr)
        return TCL_ERROR;

    Tcl_CreateObjCommand(interp, "::twinpin::num::integrate", run<integrate>, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::twinpin::num::crossing", run<crossing>, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::twinpin::num::settle", run<settle>, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::twinpin::num::interpolate", run<interpolate>, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::twinpin::num::interpolate1", run<interpolate1>, nullptr,
                         nullptr);
    register_liberty_lexer(interp);
    register_fit(interp);
    return Tcl_PkgProvide(interp, "twinpin_numeric", "0.1");
}
