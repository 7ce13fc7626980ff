#include <tcl.h>

// gcc 12 warns of an uninitialised temporary inside Eigen's triangular products, which the
// SVD reaches; the warning is off for the header only
#pragma GCC diagnostic push
#pragma GCC diagnostic ignored "-Wmaybe-uninitialized"
#include <Eigen/Dense>
#pragma GCC diagnostic pop

#include <algorithm>
#include <cmath>
#include <complex>
#include <string>
#include <utility>
#include <vector>

namespace {

using Eigen::Index;
using Eigen::MatrixXd;
using Eigen::VectorXd;
using Complex = std::complex<double>;

struct Failure {
    std::string message;
};

[[noreturn]] void fail(const std::string &command, const std::string &message)
{
    throw Failure{command + ": " + message};
}

std::string text(double value)
{
    char buffer[TCL_DOUBLE_SPACE];
    Tcl_PrintDouble(nullptr, value, buffer);
    return buffer;
}

VectorXd get_vector(Tcl_Obj *object, const std::string &command, const char *name)
{
    int count;
    Tcl_Obj **elements;
    if (Tcl_ListObjGetElements(nullptr, object, &count, &elements) != TCL_OK)
        fail(command, std::string(name) + " is not a list");
    VectorXd vector(count);
    for (int index = 0; index < count; ++index) {
        double value;
        if (Tcl_GetDoubleFromObj(nullptr, elements[index], &value) != TCL_OK || !std::isfinite(value))
            fail(command, std::string(name) + " element " + std::to_string(index) +
                              " is not a finite number: \"" + Tcl_GetString(elements[index]) + "\"");
        vector(index) = value;
    }
    return vector;
}

Tcl_Obj *list_of(const std::vector<double> &values)
{
    Tcl_Obj *list = Tcl_NewListObj(0, nullptr);
    for (double value : values)
        Tcl_ListObjAppendElement(nullptr, list, Tcl_NewDoubleObj(value));
    return list;
}

Complex polynomial(const VectorXd &coefficients, Complex s)
{
    Complex sum = 0.0;
    for (Index k = coefficients.size() - 1; k >= 0; --k)
        sum = sum * s + coefficients(k);
    return sum;
}

Complex derivative(const VectorXd &coefficients, Complex s)
{
    Complex sum = 0.0;
    for (Index k = coefficients.size() - 1; k >= 1; --k)
        sum = sum * s + static_cast<double>(k) * coefficients(k);
    return sum;
}

// T(s) = N(s) / D(s) with N of degree ORDER - 1 and D of degree ORDER, written as
// T(jw) D(jw) - N(jw) = 0 at every frequency and split into real and imaginary rows, each
// frequency's pair of rows times its weight (1 without WEIGHTS). The coefficient vector of unit
// norm is the right singular vector of the least singular value. Frequencies are normalised by
// their geometric mean and the data by its geometric-mean magnitude, and the poles and residues
// are scaled back.
//
// A row measures the error of N/D times D(jw), which grows as w^ORDER, so the plain system
// favours the top of a band of five decades. Each of ITERATIONS further passes (0 without)
// divides every row by |D(jw)| of the pass before, after Sanathanan and Koerner, so that the
// rows come to measure the weighted error of N/D itself.
Tcl_Obj *cauchy(int objc, Tcl_Obj *const objv[])
{
    const std::string command = "cauchy";
    if (objc < 5 || objc > 7)
        fail(command, "usage: cauchy OMEGA REAL IMAGINARY ORDER ?WEIGHTS? ?ITERATIONS?");
    VectorXd omega = get_vector(objv[1], command, "OMEGA");
    VectorXd real = get_vector(objv[2], command, "REAL");
    VectorXd imaginary = get_vector(objv[3], command, "IMAGINARY");
    int order;
    if (Tcl_GetIntFromObj(nullptr, objv[4], &order) != TCL_OK || order < 0 || order > 3)
        fail(command, std::string("ORDER must be 0, 1, 2 or 3, not \"") + Tcl_GetString(objv[4]) + "\"");
    Index points = omega.size();
    if (real.size() != points || imaginary.size() != points)
        fail(command, "OMEGA, REAL and IMAGINARY differ in length (" + std::to_string(points) + ", " +
                          std::to_string(real.size()) + " and " + std::to_string(imaginary.size()) + ")");
    VectorXd weights = VectorXd::Ones(points);
    int iterations = 0;
    if (objc == 7 && (Tcl_GetIntFromObj(nullptr, objv[6], &iterations) != TCL_OK || iterations < 0 ||
                      iterations > 10))
        fail(command, std::string("ITERATIONS must be 0 to 10, not \"") + Tcl_GetString(objv[6]) + "\"");
    if (objc >= 6) {
        weights = get_vector(objv[5], command, "WEIGHTS");
        if (weights.size() != points)
            fail(command, "WEIGHTS has " + std::to_string(weights.size()) + " values for " +
                              std::to_string(points) + " frequencies");
        for (Index m = 0; m < points; ++m) {
            if (!(weights(m) > 0.0))
                fail(command, "WEIGHTS element " + std::to_string(m) + " is not positive: " + text(weights(m)));
        }
    }
    for (Index m = 0; m < points; ++m) {
        if (!(omega(m) > 0.0))
            fail(command, "OMEGA element " + std::to_string(m) + " is not positive: " + text(omega(m)));
        if (m > 0 && !(omega(m) > omega(m - 1)))
            fail(command, "OMEGA does not increase at element " + std::to_string(m));
    }
    Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
    if (order == 0)
        return result;

    Index unknowns = 2 * order + 1;
    if (2 * points < unknowns + 1)
        fail(command, "order " + std::to_string(order) + " needs at least " +
                          std::to_string(order + 1) + " frequencies, got " + std::to_string(points));

    // scales
    double log_omega = 0.0, log_size = 0.0;
    for (Index m = 0; m < points; ++m) {
        double size = std::hypot(real(m), imaginary(m));
        if (!(size > 0.0))
            fail(command, "sample " + std::to_string(m) + " is zero");
        log_omega += std::log(omega(m));
        log_size += std::log(size);
    }
    double omega0 = std::exp(log_omega / points);
    double size0 = std::exp(log_size / points);

    // unknowns a0 .. a(N-1), then b0 .. bN
    VectorXd solution;
    VectorXd reweight = VectorXd::Ones(points);
    for (int pass = 0; pass <= iterations; ++pass) {
        MatrixXd system(2 * points, unknowns);
        for (Index m = 0; m < points; ++m) {
            Complex s(0.0, omega(m) / omega0);
            Complex sample(real(m) / size0, imaginary(m) / size0);
            Complex power = weights(m) * reweight(m);
            for (int k = 0; k <= order; ++k) {
                Complex term = sample * power;
                system(2 * m, order + k) = term.real();
                system(2 * m + 1, order + k) = term.imag();
                if (k < order) {
                    system(2 * m, k) = -power.real();
                    system(2 * m + 1, k) = -power.imag();
                }
                power *= s;
            }
        }
        Eigen::BDCSVD<MatrixXd> svd(system, Eigen::ComputeThinV);
        solution = svd.matrixV().col(unknowns - 1);

        // 1/|D| of this pass, scaled to a geometric mean of 1
        VectorXd denominator = solution.tail(order + 1);
        double log_sum = 0.0;
        for (Index m = 0; m < points; ++m) {
            double size = std::abs(polynomial(denominator, Complex(0.0, omega(m) / omega0)));
            if (!(size > 0.0))
                fail(command, "order " + std::to_string(order) + ": the denominator vanishes at " +
                                  text(omega(m)) + " rad/s");
            reweight(m) = 1.0 / size;
            log_sum += std::log(reweight(m));
        }
        reweight /= std::exp(log_sum / points);
    }
    VectorXd numerator = solution.head(order);
    VectorXd denominator = solution.tail(order + 1);

    std::string label = "order " + std::to_string(order) + ": ";
    double leading = denominator(order);
    if (!(std::abs(leading) > 1e-12 * denominator.cwiseAbs().maxCoeff()))
        fail(command, label + "the denominator's leading coefficient vanishes, so there are fewer than " +
                          std::to_string(order) + " poles");

    // poles from the companion matrix of the monic denominator
    MatrixXd companion = MatrixXd::Zero(order, order);
    for (int row = 1; row < order; ++row)
        companion(row, row - 1) = 1.0;
    for (int row = 0; row < order; ++row)
        companion(row, order - 1) = -denominator(row) / leading;
    Eigen::EigenSolver<MatrixXd> eigen(companion, false);
    if (eigen.info() != Eigen::Success)
        fail(command, label + "the poles could not be found");
    std::vector<Complex> poles;
    for (int index = 0; index < order; ++index)
        poles.push_back(eigen.eigenvalues()(index));
    std::sort(poles.begin(), poles.end(),
              [](const Complex &a, const Complex &b) { return std::abs(a) < std::abs(b); });

    for (int index = 0; index < order; ++index) {
        Complex pole = poles[index];
        std::string name = "pole " + std::to_string(index + 1);
        if (std::abs(pole.imag()) > 1e-6 * std::abs(pole))
            fail(command, label + name + " at " + text(pole.real() * omega0) + (pole.imag() < 0 ? " - " : " + ") +
                              text(std::abs(pole.imag()) * omega0) + "j rad/s is one of a complex pair");
        if (!(pole.real() < 0.0))
            fail(command, label + name + " at " + text(pole.real() * omega0) + " rad/s is not negative");
        Complex residue = polynomial(numerator, pole) / derivative(denominator, pole);
        double value = residue.real() * size0 * omega0;
        if (!(residue.real() > 0.0))
            fail(command, label + "the residue of " + name + " at " + text(pole.real() * omega0) +
                              " rad/s is not positive (" + text(value) + ")");
        Tcl_ListObjAppendElement(nullptr, result, list_of({pole.real() * omega0, value}));
    }
    return result;
}

// the X and Y lists of a command of two arguments, of equal length
std::pair<VectorXd, VectorXd> get_pair(int objc, Tcl_Obj *const objv[], const std::string &command)
{
    if (objc != 3)
        fail(command, "usage: " + command + " X Y");
    VectorXd x = get_vector(objv[1], command, "X");
    VectorXd y = get_vector(objv[2], command, "Y");
    if (y.size() != x.size())
        fail(command, "X and Y differ in length (" + std::to_string(x.size()) + " and " +
                          std::to_string(y.size()) + ")");
    return {x, y};
}

// composite Simpson over an odd number of equally spaced points
Tcl_Obj *simpson(int objc, Tcl_Obj *const objv[])
{
    const std::string command = "simpson";
    auto [x, y] = get_pair(objc, objv, command);
    Index count = x.size();
    if (count < 3 || count % 2 == 0)
        fail(command, "needs an odd number of points, at least 3, got " + std::to_string(count));
    double step = (x(count - 1) - x(0)) / (count - 1);
    if (!(step > 0.0))
        fail(command, "X does not increase");
    for (Index index = 1; index < count; ++index) {
        double expected = x(0) + step * index;
        if (std::abs(x(index) - expected) > 1e-9 * std::abs(step) * (count - 1))
            fail(command, "X is not equally spaced at element " + std::to_string(index) + " (" +
                              text(x(index)) + ", expected " + text(expected) + ")");
    }
    double sum = y(0) + y(count - 1);
    for (Index index = 1; index < count - 1; ++index)
        sum += (index % 2 ? 4.0 : 2.0) * y(index);
    return Tcl_NewDoubleObj(sum * step / 3.0);
}

// least-squares line y = intercept + slope x
Tcl_Obj *line(int objc, Tcl_Obj *const objv[])
{
    const std::string command = "line";
    auto [x, y] = get_pair(objc, objv, command);
    if (x.size() < 2 || !(x.maxCoeff() > x.minCoeff()))
        fail(command, "needs at least two distinct X values");
    double mean_x = x.mean(), mean_y = y.mean();
    VectorXd dx = x.array() - mean_x;
    double slope = dx.dot(y.array().matrix() - VectorXd::Constant(y.size(), mean_y)) / dx.squaredNorm();
    return list_of({mean_y - slope * mean_x, slope});
}

using Body = Tcl_Obj *(*)(int, Tcl_Obj *const[]);

template <Body body>
int run(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        Tcl_SetObjResult(interp, body(objc, objv));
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

void register_fit(Tcl_Interp *interp)
{
    Tcl_CreateObjCommand(interp, "::twinpin::num::cauchy", run<cauchy>, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::twinpin::num::simpson", run<simpson>, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::twinpin::num::line", run<line>, nullptr, nullptr);
}
