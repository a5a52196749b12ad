# ------------------------------------------------------------------------------------------------
# inputs.py  checks on the equations' arguments
# ------------------------------------------------------------------------------------------------
import functools
import inspect
import math
import numbers


class EquationError(ValueError):
    pass


def number(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise EquationError(f"{name} = {value!r} must be a finite number")
    return float(value)


def positive(name: str, value) -> float:
    if number(name, value) <= 0:
        raise EquationError(f"{name} = {value!r} must be positive")
    return float(value)


def not_negative(name: str, value) -> float:
    if number(name, value) < 0:
        raise EquationError(f"{name} = {value!r} must not be negative")
    return float(value)


def feedback_factor(name: str, value) -> float:
    if not 0 < number(name, value) <= 1:
        raise EquationError(f"{name} = {value!r} must lie in (0, 1]")
    return float(value)


def error_budget(name: str, value) -> float:
    if not 0 < number(name, value) < 1:
        raise EquationError(f"{name} = {value!r} must lie in (0, 1)")
    return float(value)


def share(name: str, value) -> float:
    return feedback_factor(name, value)


def whole_number(name: str, value, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise EquationError(f"{name} = {value!r} must be a whole number")
    if value < least:
        raise EquationError(f"{name} = {value!r} must be at least {least}")
    return int(value)


def resolution(name: str, value) -> int:
    return whole_number(name, value, 1)


def bind(owner: str, signature: inspect.Signature, args: tuple, kwargs: dict):
    keyword_only = all(parameter.kind is parameter.KEYWORD_ONLY for parameter in signature.parameters.values())
    if args and keyword_only:
        raise EquationError(f"{owner} takes keyword arguments only, whose names carry their units, "
                            f"not {args!r}")
    try:
        bound = signature.bind_partial(*args, **kwargs)
    except TypeError as error:
        raise EquationError(f"{owner}: {error}") from None
    for parameter in signature.parameters.values():
        if parameter.name not in bound.arguments and parameter.default is parameter.empty:
            raise EquationError(f"{owner}: {parameter.name} is missing")


def checked(target):
    """A function or dataclass whose missing or unknown arguments raise EquationError."""
    signature = inspect.signature(target)

    if isinstance(target, type):
        initialise = target.__init__

        @functools.wraps(initialise)
        def checked_init(self, *args, **kwargs):
            bind(target.__name__, signature, args, kwargs)
            initialise(self, *args, **kwargs)

        target.__init__ = checked_init
        return target

    @functools.wraps(target)
    def checked_call(*args, **kwargs):
        bind(target.__name__, signature, args, kwargs)
        return target(*args, **kwargs)

    return checked_call
