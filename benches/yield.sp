loop.sp