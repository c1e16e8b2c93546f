lc/ldCjusk1ftD7QQvUTjB7ClSd1Su3c8PVkkQXGlOwmxnOZ2kxi34QVPEH7ETCihkkkYaqRAI7V
RU6el1p84ltN/S1adYWbopkkVPhtM4yTMLHVjfoh7RRS/z3QzxcjuA+dbNPQ8wtaTL8dvxB+aRnW
UKiNTgGmkL1Xy9/xjH1vFcTmo1SfRlwmdyf1ri2iOw4GDDCuh44mjN0+SNi9nt761PZ4RBeh3ch8
zFxLNCQm9AQeBuyu99/DWgCnEem58vff3kuzkRfIzEcb6zM7Oj9mw6j42ftsaQ7Rr2Fr/IiXfB0d
yux8UDaVvqq5h3HHuQ+z5itZg00uXaaxJ8ddjTtSltbZ73cRPp/X13PF6rK+21UUQL3ObK2GPu6k
VicW18yGXR4tiUOVsXgW
