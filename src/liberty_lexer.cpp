#include <tcl.h>

#include <cstring>
#include <string>
#include <string_view>
#include <unordered_map>
#include <vector>

namespace {

struct LexFailure {
    int line;
    std::string message;
};

enum CharClass : unsigned char { other, space, punctuation, word };

struct ClassTable {
    CharClass entries[256];
    ClassTable()
    {
        for (int c = 0; c < 256; ++c)
            entries[c] = word;
        for (const char *mark = " \t\r\n\f\v"; *mark; ++mark)
            entries[static_cast<unsigned char>(*mark)] = space;
        for (const char *mark = "(){}:;,"; *mark; ++mark)
            entries[static_cast<unsigned char>(*mark)] = punctuation;
        for (const char *mark = "\"\\/"; *mark; ++mark)
            entries[static_cast<unsigned char>(*mark)] = other;
        entries[0] = other;
    }
};

const ClassTable classes;

inline CharClass class_of(char c)
{
    return classes.entries[static_cast<unsigned char>(c)];
}

inline bool is_space(char c)
{
    return class_of(c) == space;
}

inline bool is_punctuation(char c)
{
    return class_of(c) == punctuation;
}

inline bool is_word_char(char c)
{
    return class_of(c) == word;
}

bool is_digit(char c)
{
    return c >= '0' && c <= '9';
}

// -?(digits[.digits]|.digits)([eE][-+]?digits)?, advancing position past it; a leading plus
// is refused because OpenSTA warns on it and reads the rest of the row wrongly
bool scan_number(const char *text, std::size_t size, std::size_t &position)
{
    std::size_t at = position;
    if (at < size && text[at] == '-')
        ++at;
    std::size_t integer = at;
    while (at < size && is_digit(text[at]))
        ++at;
    bool whole = at > integer;
    if (at < size && text[at] == '.') {
        ++at;
        std::size_t fraction = at;
        while (at < size && is_digit(text[at]))
            ++at;
        if (!whole && at == fraction)
            return false;
    } else if (!whole) {
        return false;
    }
    if (at < size && (text[at] == 'e' || text[at] == 'E')) {
        std::size_t exponent = at + 1;
        if (exponent < size && (text[exponent] == '-' || text[exponent] == '+'))
            ++exponent;
        std::size_t digits = exponent;
        while (exponent < size && is_digit(text[exponent]))
            ++exponent;
        if (exponent == digits)
            return false;
        at = exponent;
    }
    position = at;
    return true;
}

void skip_blanks(const char *text, std::size_t size, std::size_t &position)
{
    while (position < size && is_space(text[position]))
        ++position;
}

bool is_number(const char *text, std::size_t size)
{
    std::size_t position = 0;
    return scan_number(text, size, position) && position == size;
}

// a comma-separated list of numbers with optional blanks, as inside values ("...")
bool is_number_list(const char *text, std::size_t size)
{
    std::size_t position = 0;
    skip_blanks(text, size, position);
    if (!scan_number(text, size, position))
        return false;
    for (;;) {
        skip_blanks(text, size, position);
        if (position == size)
            return true;
        if (text[position] != ',')
            return false;
        ++position;
        skip_blanks(text, size, position);
        if (!scan_number(text, size, position))
            return false;
    }
}

class Lexer {
public:
    Lexer(const char *text, std::size_t length, int first_line)
        : text_(text), length_(length), line_(first_line)
    {
        for (const char *mark = "(){}:;,"; *mark; ++mark)
            punctuation_[static_cast<unsigned char>(*mark)] = Tcl_NewStringObj(mark, 1);
    }

    ~Lexer()
    {
        for (Tcl_Obj *object : punctuation_)
            if (object != nullptr && object->refCount == 0)
                Tcl_DecrRefCount(object);
        for (Tcl_Obj *object : tokens_)
            Tcl_DecrRefCount(object);
        for (Tcl_Obj *object : lines_)
            Tcl_DecrRefCount(object);
        for (auto &entry : interned_)
            Tcl_DecrRefCount(entry.second.object);
    }

    void run()
    {
        std::size_t position = 0;
        while (position < length_) {
            char c = text_[position];
            if (c == '\n') {
                ++line_;
                ++position;
            } else if (is_space(c)) {
                ++position;
            } else if (is_punctuation(c)) {
                emit(punctuation_[static_cast<unsigned char>(c)], c, line_);
                ++position;
            } else if (c == '"') {
                position = quoted(position);
            } else if (c == '/') {
                position = comment(position);
            } else if (c == '\\') {
                position = continuation(position);
            } else {
                position = word(position);
            }
        }
    }

    // the fourth part cuts the kinds at every ; { and } into pairs of shape and terminator;
    // shapes repeat a lot, so equal ones share one object
    Tcl_Obj *result()
    {
        std::vector<Tcl_Obj *> pieces;
        std::unordered_map<std::string, Tcl_Obj *> shapes;
        auto shape_object = [&shapes](const std::string &shape) {
            auto found = shapes.find(shape);
            if (found != shapes.end())
                return found->second;
            Tcl_Obj *object = Tcl_NewStringObj(shape.data(), static_cast<int>(shape.size()));
            shapes.emplace(shape, object);
            return object;
        };
        Tcl_Obj *terminators[3] = {Tcl_NewStringObj(";", 1), Tcl_NewStringObj("{", 1),
                                   Tcl_NewStringObj("}", 1)};
        std::size_t begin = 0;
        for (std::size_t index = 0; index <= kinds_.size(); ++index) {
            char kind = index < kinds_.size() ? kinds_[index] : '\0';
            const char *mark = kind == '\0' ? nullptr : std::strchr(";{}", kind);
            if (index < kinds_.size() && mark == nullptr)
                continue;
            pieces.push_back(shape_object(kinds_.substr(begin, index - begin)));
            pieces.push_back(mark == nullptr ? Tcl_NewObj() : terminators[mark - ";{}"]);
            begin = index + 1;
        }

        Tcl_Obj *parts[4];
        parts[0] = Tcl_NewListObj(static_cast<int>(tokens_.size()), tokens_.data());
        parts[1] = Tcl_NewStringObj(kinds_.data(), static_cast<int>(kinds_.size()));
        parts[2] = Tcl_NewListObj(static_cast<int>(lines_.size()), lines_.data());
        parts[3] = Tcl_NewListObj(static_cast<int>(pieces.size()), pieces.data());
        for (Tcl_Obj *object : terminators)
            if (object->refCount == 0)
                Tcl_DecrRefCount(object);
        for (Tcl_Obj *object : tokens_)
            Tcl_DecrRefCount(object);
        for (Tcl_Obj *object : lines_)
            Tcl_DecrRefCount(object);
        tokens_.clear();
        lines_.clear();
        return Tcl_NewListObj(4, parts);
    }

private:
    struct Interned {
        Tcl_Obj *object;
        char kind;
    };

    // names and short strings repeat thousands of times, so each such text gets one shared
    // object; the keys point into the text, which outlives the lexer, and long table rows are
    // left out because they rarely repeat and cost more to hash than to copy
    static constexpr std::size_t longest_interned = 24;

    Interned interned(const char *token, std::size_t size, bool quoted)
    {
        std::string_view key(token, size);
        if (size <= longest_interned) {
            auto found = interned_.find(key);
            if (found != interned_.end())
                return found->second;
        }
        char kind = quoted ? (is_number_list(token + 1, size - 2) ? 'n' : 'q')
                           : (is_number(token, size) ? 'n' : 'w');
        Interned entry{Tcl_NewStringObj(token, static_cast<int>(size)), kind};
        if (size > longest_interned)
            return entry;
        Tcl_IncrRefCount(entry.object);
        interned_.emplace(key, entry);
        return entry;
    }

    void emit(Tcl_Obj *token, char kind, int line)
    {
        Tcl_IncrRefCount(token);
        tokens_.push_back(token);
        kinds_.push_back(kind);
        if (line_object_ == nullptr || line != line_value_) {
            line_object_ = Tcl_NewIntObj(line);
            line_value_ = line;
        }
        Tcl_IncrRefCount(line_object_);
        lines_.push_back(line_object_);
    }

    bool line_end_at(std::size_t position, std::size_t &after) const
    {
        if (position < length_ && text_[position] == '\n') {
            after = position + 1;
            return true;
        }
        if (position + 1 < length_ && text_[position] == '\r' && text_[position + 1] == '\n') {
            after = position + 2;
            return true;
        }
        return false;
    }

    // a string keeps its escapes as written; a backslash-newline inside it is dropped
    std::size_t quoted(std::size_t start)
    {
        int first = line_;
        bool continued = false;
        std::size_t position = start + 1;
        for (;;) {
            if (position >= length_ || text_[position] == '\n')
                throw LexFailure{first, "unterminated string"};
            char c = text_[position];
            if (c == '"')
                break;
            if (c == '\\') {
                std::size_t after;
                if (line_end_at(position + 1, after)) {
                    continued = true;
                    ++line_;
                    position = after;
                    continue;
                }
                if (position + 1 >= length_)
                    throw LexFailure{first, "unterminated string"};
                position += 2;
                continue;
            }
            ++position;
        }
        std::size_t end = position + 1;

        std::string joined;
        const char *token = text_ + start;
        std::size_t size = end - start;
        if (continued) {
            for (std::size_t at = start; at < end; ++at) {
                std::size_t after;
                if (text_[at] == '\\' && line_end_at(at + 1, after)) {
                    at = after - 1;
                    continue;
                }
                joined.push_back(text_[at]);
                if (text_[at] == '\\')
                    joined.push_back(text_[++at]);
            }
            token = joined.data();
            size = joined.size();
        }
        if (continued) {
            char kind = is_number_list(token + 1, size - 2) ? 'n' : 'q';
            emit(Tcl_NewStringObj(token, static_cast<int>(size)), kind, first);
        } else {
            Interned entry = interned(token, size, true);
            emit(entry.object, entry.kind, first);
        }
        return end;
    }

    std::size_t comment(std::size_t start)
    {
        if (start + 1 < length_ && text_[start + 1] == '*') {
            int first = line_;
            std::size_t position = start + 2;
            for (;;) {
                if (position + 1 >= length_)
                    throw LexFailure{first, "unterminated comment"};
                if (text_[position] == '*' && text_[position + 1] == '/')
                    return position + 2;
                if (text_[position] == '\n')
                    ++line_;
                ++position;
            }
        }
        if (start + 1 < length_ && text_[start + 1] == '/') {
            std::size_t position = start + 2;
            while (position < length_ && text_[position] != '\n')
                ++position;
            return position;
        }
        throw LexFailure{line_, "stray '/'"};
    }

    std::size_t continuation(std::size_t start)
    {
        std::size_t after;
        if (!line_end_at(start + 1, after))
            throw LexFailure{line_, "stray backslash"};
        ++line_;
        return after;
    }

    // a slash belongs to a word when a word character other than '*' follows it, so that
    // 1/2 stays one word while a/* opens a comment
    std::size_t word(std::size_t start)
    {
        std::size_t position = start;
        for (;;) {
            while (position < length_ && is_word_char(text_[position]))
                ++position;
            if (position + 1 < length_ && text_[position] == '/' &&
                is_word_char(text_[position + 1]) && text_[position + 1] != '*' &&
                position > start) {
                ++position;
                continue;
            }
            break;
        }
        std::size_t size = position - start;
        Interned entry = interned(text_ + start, size, false);
        emit(entry.object, entry.kind, line_);
        return position;
    }

    const char *text_;
    std::size_t length_;
    int line_;
    Tcl_Obj *punctuation_[256] = {};
    std::vector<Tcl_Obj *> tokens_;
    std::string kinds_;
    std::vector<Tcl_Obj *> lines_;
    Tcl_Obj *line_object_ = nullptr;
    int line_value_ = 0;
    std::unordered_map<std::string_view, Interned> interned_;
};

int liberty_lex(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "text source firstline");
        return TCL_ERROR;
    }
    int first_line;
    if (Tcl_GetIntFromObj(interp, objv[3], &first_line) != TCL_OK)
        return TCL_ERROR;
    int length;
    const char *text = Tcl_GetStringFromObj(objv[1], &length);
    Lexer lexer(text, static_cast<std::size_t>(length), first_line);
    try {
        lexer.run();
    } catch (const LexFailure &failure) {
        std::string where = std::string(Tcl_GetString(objv[2])) + ":" + std::to_string(failure.line);
        std::string message = where + ": " + failure.message;
        Tcl_SetObjResult(interp, Tcl_NewStringObj(message.c_str(), -1));
        Tcl_SetErrorCode(interp, "TWINPIN", where.c_str(), nullptr);
        return TCL_ERROR;
    }
    Tcl_SetObjResult(interp, lexer.result());
    return TCL_OK;
}

} // namespace

void register_liberty_lexer(Tcl_Interp *interp)
{
    Tcl_CreateObjCommand(interp, "::twinpin::num::liberty_lex", liberty_lex, nullptr, nullptr);
}
