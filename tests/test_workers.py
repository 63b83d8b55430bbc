import os

import pytest

from shallowsupply.workers import spread


def square_and_process(number):
    return number * number, os.getpid()


@pytest.mark.parametrize("jobs", [1, 3])
def test_results_keep_the_order_of_the_tasks(jobs):
    results = spread(square_and_process, [5, 1, 4, 2], jobs)
    assert [value for value, _ in results] == [25, 1, 16, 4]
    assert (len({process for _, process in results} - {os.getpid()}) > 0) == (jobs > 1)
